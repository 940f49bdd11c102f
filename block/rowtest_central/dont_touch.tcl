source $::env(ROWTEST_HOME)/procs.tcl

set block [ord::get_db_block]

# USABLESHIFT CELLS
# The resizer would otherwise be free to remove or resize the shifters, whose
# function is that of a buffer, and to buffer their nets with 1.2 V cells.
foreach inst [usableshift_instances $block] {
    $inst setDoNotTouch 1
}

# 3.3 V NETS
set high [high_ports $::env(ROWTEST_DOMAINS)]
foreach port $high {
    set bterm [$block findBTerm $port]
    if {$bterm == "NULL"} {
        error "$::env(ROWTEST_DOMAINS): the 3.3 V port $port is not a port of [$block getName]"
    }
    [$bterm getNet] setDoNotTouch 1
}

# 1.2 V PORT BUFFERS
# The floorplan's repair_timing removed these in a trial run, and DONT_BUFFER_PORTS
# keeps ORFS from adding its own.
foreach bterm [$block getBTerms] {
    if {[$bterm getName] in $high} {
        continue
    }
    foreach iterm [[$bterm getNet] getITerms] {
        set inst [$iterm getInst]
        if {[string match sg13g2_buf_* [[$inst getMaster] getName]]} {
            $inst setDoNotTouch 1
        }
    }
}
