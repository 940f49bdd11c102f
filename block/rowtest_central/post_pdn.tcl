source $::env(ROWTEST_HOME)/place_shifters.tcl
source $::env(ROWTEST_HOME)/vddh_strap.tcl

# HOLD THE CELLS AGAIN
foreach inst $::held_instances {
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] == "NULL"} {
            error "[$inst getName]/[[$iterm getMTerm] getName] is on no supply net"
        }
    }
    $inst setDoNotTouch 1
}
