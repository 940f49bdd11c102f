source $::env(ROWTEST_HOME)/procs.tcl

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set die [$block getDieArea]
set strap_width [ord::microns_to_dbu $::env(VDDH_STRAP_WIDTH)]

# VDDH NET
# pdngen cannot feed a supply that reaches the cells on no rail (PDN-1041, PDN-0112,
# OpenROAD issue 8770), so the net and its wiring are drawn here.
set net [$block findNet VDDH]
if {$net == "NULL"} {
    set net [odb::dbNet_create $block VDDH]
}
$net setSpecial
$net setSigType POWER

add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
global_connect

set bterm [odb::dbBTerm_create $net VDDH]
$bterm setIoType INOUT
$bterm setSigType POWER
$bterm setSpecial
set swire [odb::dbSWire_create $net ROUTED]

# ROWS OF SHIFTERS
set rows [dict create]
foreach inst [usableshift_instances $block] {
    if {[has_vddh $inst]} {
        if {[$inst getOrient] != "R0" || [$inst getPlacementStatus] != "FIRM"} {
            error "[$inst getName] must be fixed in R0 before its VDDH strap is drawn"
        }
        dict lappend rows [lindex [$inst getLocation] 1] $inst
    }
}
if {[dict size $rows] == 0} {
    error "[$block getName] has no placed instance with a VDDH pin"
}

dict for {row_y insts} $rows {
    set bars [lmap inst $insts {placed_bar $inst}]
    set bar_layer [lindex $bars 0 0]
    set strap_layer [[$bar_layer getUpperLayer] getUpperLayer]
    lassign [narrowest [one_cut_vias $tech $bar_layer $strap_layer]] via_width via_name via

    # STRAP HEIGHT
    # The strap runs at the middle of the span that every bar of the row covers.
    set low [tcl::mathfunc::max {*}[lmap bar $bars {lindex $bar 2}]]
    set high [tcl::mathfunc::min {*}[lmap bar $bars {lindex $bar 4}]]
    set strap_y1 [expr {($low + $high - $strap_width) / 2}]
    set strap_y2 [expr {$strap_y1 + $strap_width}]
    if {$strap_y1 < $low || $strap_y2 > $high} {
        error "a $::env(VDDH_STRAP_WIDTH) um VDDH strap does not fit the span that every bar covers on the row at y = [ord::dbu_to_microns $row_y] um"
    }

    # STRAP TO THE NEARER SIDE
    set left [tcl::mathfunc::min {*}[lmap bar $bars {lindex $bar 1}]]
    set right [tcl::mathfunc::max {*}[lmap bar $bars {lindex $bar 3}]]
    if {$left - [$die xMin] <= [$die xMax] - $right} {
        set strap_x1 [$die xMin]
        set strap_x2 $right
        set pin_x1 [$die xMin]
        set pin_x2 [expr {[$die xMin] + $strap_width}]
    } else {
        set strap_x1 $left
        set strap_x2 [$die xMax]
        set pin_x1 [expr {[$die xMax] - $strap_width}]
        set pin_x2 [$die xMax]
    }
    odb::dbSBox_create $swire $strap_layer $strap_x1 $strap_y1 $strap_x2 $strap_y2 STRIPE

    # ONE VIA ONTO EACH BAR
    set via_y [expr {($strap_y1 + $strap_y2) / 2}]
    foreach bar $bars inst $insts {
        lassign $bar - x1 - x2 -
        if {$via_width > $x2 - $x1} {
            error "$via_name is wider on [$bar_layer getName] than the VDDH bar of [$inst getName]"
        }
        odb::dbSBox_create $swire $via [expr {($x1 + $x2) / 2}] $via_y STRIPE
        puts "[$inst getName]: $via_name onto its VDDH bar at ([ord::dbu_to_microns [expr {($x1 + $x2) / 2}]], [ord::dbu_to_microns $via_y])"
    }

    # BLOCK PIN
    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin $strap_layer $pin_x1 $strap_y1 $pin_x2 $strap_y2
    $bpin setPlacementStatus FIRM
    puts [format "VDDH strap on %s from x = %.3f to %.3f um, y = %.3f to %.3f um, pin at x = %.3f to %.3f um, %d shifters" \
        [$strap_layer getName] [ord::dbu_to_microns $strap_x1] [ord::dbu_to_microns $strap_x2] \
        [ord::dbu_to_microns $strap_y1] [ord::dbu_to_microns $strap_y2] \
        [ord::dbu_to_microns $pin_x1] [ord::dbu_to_microns $pin_x2] [llength $insts]]
}
