source $::env(ROWTEST_HOME)/procs.tcl

set block [ord::get_db_block]
set row [shifter_row $block]
set gap [expr {$row_gap_sites * [[$row getSite] getWidth]}]
set under_strap_master us_lsup_x1

set shifters {}
foreach inst [usableshift_instances $block] {
    if {[has_vddh $inst]} {
        lappend shifters $inst
    }
}
set anchor ""
foreach inst $shifters {
    if {[[$inst getMaster] getName] == $under_strap_master} {
        set anchor $inst
        break
    }
}
if {$anchor == ""} {
    error "[$block getName] has no $under_strap_master to place under a VDD strap"
}

# VDD STRAPS
# Vertical stripes of VDD inside the core, as {x1 x2 layer}.
set core [$block getCoreArea]
set straps {}
foreach swire [[$block findNet VDD] getSWires] {
    foreach box [$swire getWires] {
        if {[$box isVia] || [$box getWireShapeType] != "STRIPE"} {
            continue
        }
        if {[$box getDY] > [$box getDX] && [$box xMin] >= [$core xMin] && [$box xMax] <= [$core xMax]} {
            lappend straps [list [$box xMin] [$box xMax] [$box getTechLayer]]
        }
    }
}
if {$straps == {}} {
    error "the PDN of [$block getName] has no vertical VDD strap inside the core"
}

# ONE SHIFTER UNDER A STRAP
lassign [vddh_bar [$anchor getMaster]] bar_layer bar_x1 - bar_x2 -
set placed ""
foreach strap [lsort -integer -index 0 $straps] {
    lassign $strap strap_x1 strap_x2 strap_layer
    set x [site_snap $row [expr {($strap_x1 + $strap_x2 - $bar_x1 - $bar_x2) / 2}]]
    set fits_row [expr {$x >= [[$row getBBox] xMin] && $x + [[$anchor getMaster] getWidth] <= [[$row getBBox] xMax]}]
    set under [expr {$x + $bar_x1 >= $strap_x1 && $x + $bar_x2 <= $strap_x2}]
    if {$fits_row && $under} {
        place_fixed $anchor $row $x
        set placed $strap
        break
    }
}
if {$placed == ""} {
    error "no VDD strap of [$block getName] has room for [$anchor getName] with its VDDH bar under it"
}

# The stack that drops the strap onto the VDD rail crosses the shifter beside its bar.
lassign [placed_bar $anchor] - x1 y1 x2 y2
set inst_box [$anchor getBBox]
set shapes {}
foreach swire [[$block findNet VDD] getSWires] {
    foreach box [$swire getWires] {
        if {![$box isVia] || [$box xMax] < [$inst_box xMin] || [$box xMin] > [$inst_box xMax]
            || [$box yMax] < [$inst_box yMin] || [$box yMin] > [$inst_box yMax]} {
            continue
        }
        set via [$box getBlockVia]
        if {$via == "NULL"} {
            set via [$box getTechVia]
        }
        lassign [$box getViaXY] via_x via_y
        foreach shape [$via getBoxes] {
            if {[$shape getTechLayer] == $bar_layer} {
                lappend shapes [list [expr {$via_x + [$shape xMin]}] [expr {$via_y + [$shape yMin]}] \
                    [expr {$via_x + [$shape xMax]}] [expr {$via_y + [$shape yMax]}]]
            }
        }
    }
}
set layer_name [$bar_layer getName]
if {$shapes == {}} {
    error "no VDD via crosses [$anchor getName] on $layer_name, so its bar is not shown beside a via stack"
}
set nearest [nearest_shape [list $x1 $y1 $x2 $y2] $shapes [$bar_layer getSpacing]]
puts [format "%s: VDDH bar (%.3f %.3f) to (%.3f %.3f) under the VDD strap on %s from x = %.3f to %.3f um; %d VDD via shapes on %s in the cell, the nearest %.3f um from the bar" \
    [$anchor getName] [ord::dbu_to_microns $x1] [ord::dbu_to_microns $y1] [ord::dbu_to_microns $x2] [ord::dbu_to_microns $y2] \
    [[lindex $placed 2] getName] [ord::dbu_to_microns [lindex $placed 0]] [ord::dbu_to_microns [lindex $placed 1]] \
    [llength $shapes] $layer_name [ord::dbu_to_microns $nearest]]

# OTHER SHIFTERS
# They go leftwards from the first, on the same row pair, so that one VDDH strap feeds them all.
set x [$inst_box xMin]
foreach inst $shifters {
    if {$inst != $anchor} {
        set x [site_snap $row [expr {$x - $gap - [[$inst getMaster] getWidth]}]]
        place_fixed $inst $row $x
    }
}
