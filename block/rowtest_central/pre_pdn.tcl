# global_connect skips dont_touch instances (ODB-0383), so they are released
# while the PDN and the VDDH step join their supply pins, and held again after.
set ::held_instances {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst isDoNotTouch]} {
        $inst setDoNotTouch 0
        lappend ::held_instances $inst
    }
}
