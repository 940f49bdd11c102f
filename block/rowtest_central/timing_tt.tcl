# From the project root, after make rowtest:
#   openroad -exit -no_init block/rowtest_central/timing_tt.tcl
set run build/rowtest_central
set platform /opt/orfs/flow/platforms/ihp-sg13g2

read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty build/lib/usableshift_central_typ_1p20V_3p30V_25C.lib
read_db $run/6_final.odb
read_sdc $run/6_final.sdc
read_spef $run/6_final.spef
set_propagated_clock [all_clocks]

# ONE PATH THROUGH EACH ARC OF THE CENTRAL CELLS
foreach pin {toggle_shifter/A sample_shifter/A sample_shifter/EN hv_in_shifter/A hv_in_isolator/EN} {
    puts "==== through $pin"
    report_checks -path_delay max -through $pin -fields {slew cap input_pins} -digits 3
}
