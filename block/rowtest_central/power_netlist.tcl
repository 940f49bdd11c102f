# The flow writes 6_final.v without supply pins, so the port-domain check could not see VDDH.
read_db build/rowtest_central/6_final.odb
write_verilog -include_pwr_gnd build/rowtest_central/6_final_power.v
