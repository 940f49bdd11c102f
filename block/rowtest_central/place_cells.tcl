source $::env(ROWTEST_HOME)/procs.tcl

set block [ord::get_db_block]
set row [plain_row $block]
set gap [expr {$row_gap_sites * [[$row getSite] getWidth]}]

# CELLS WITHOUT VDDH
# The shifters are placed after the PDN, under its straps.
set cells {}
set total [expr {-$gap}]
foreach inst [usableshift_instances $block] {
    if {![has_vddh $inst]} {
        lappend cells $inst
        incr total [expr {[[$inst getMaster] getWidth] + $gap}]
    }
}

set core [$block getCoreArea]
set x [site_snap $row [expr {([$core xMin] + [$core xMax] - $total) / 2}]]
foreach inst $cells {
    place_fixed $inst $row $x
    incr x [expr {[[$inst getMaster] getWidth] + $gap}]
}
