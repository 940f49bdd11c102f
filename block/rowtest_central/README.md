# rowtest_central

rowtest_central is the routed test block of the central cells. Two sg13g2_dfrbp_1 flops and an sg13g2_nand2_1 sit between the cells: a 3.3 V input goes down through us_lsdn_x1 and us_isolo_x1 into the sample flop, the toggle flop toggles while the sample is high, and both flops go up to 3.3 V outputs through us_lsup_x1 and us_lsupen_x1. us_fill_dh is placed as a cell of its own. The netlist is written at gate level and reaches OpenROAD through `SYNTH_NETLIST_FILES`, so Yosys only copies it.

| Port | Direction | Level | Meets |
| --- | --- | --- | --- |
| clk | input | 1.2 V | the clock tree that CTS builds |
| rst_n | input | 1.2 V | sg13g2_buf_1 |
| iso_en | input | 1.2 V | sg13g2_buf_1, then EN of us_isolo_x1 |
| hv_in | input | 3.3 V | A of us_lsdn_x1 |
| hv_en | input | 3.3 V | EN of us_lsupen_x1 |
| hv_toggle | output | 3.3 V | Y of us_lsup_x1 |
| hv_sample | output | 3.3 V | Y of us_lsupen_x1 |
| VDD, VSS | supply | | the kit's PDN |
| VDDH | supply | 3.3 V | the VDDH strap on Metal3 |

`domains.toml` lists the 3.3 V ports as `high = ["PORT", ...]` on one line. The flow reads it to hold those nets, and the port-domain check reads it with the routed netlist.

## Flow

`make rowtest` runs OpenROAD-flow-scripts in `build/rowtest_central` and copies `6_final.{odb,gds,v,sdc,spef}` there. It then writes `6_final_power.v` from the routed database with supply pins (`power_netlist.tcl`), because the flow's own netlist has none and the port-domain check must see what VDDH reaches. It needs the views that `make library` builds. `DONT_BUFFER_PORTS` is set, and the 3.3 V nets, the usableshift cells and the 1.2 V port buffers are dont_touch from `1_synth` on (`dont_touch.tcl`), because the floorplan's repair_timing removed the port buffers in a trial run.

- `place_cells.tcl` (after the floorplan) fixes the cells without VDDH in R0 on the R0 row pair below the middle, so both VSS rails of each cell lie on VSS rails.
- `place_shifters.tcl` (after the PDN) reads the vertical VDD straps from the database and fixes us_lsup_x1 in R0 on the middle row pair with its VDDH bar under one of them. It measures the VDD via shapes on Metal2 inside the cell against the bar and stops the flow if one is closer than the Metal2 spacing. The other shifters follow to its left.
- `vddh_strap.tcl` (after the PDN) creates the special net VDDH, joins every VDDH pin to it, and draws one Metal3 strap along each row of shifters at the middle of their bars, one Via2 onto each bar and a VDDH pin where the strap meets the nearer side of the die. The via is the kit's one-cut Via2 with the narrowest Metal2 shape. pdngen cannot do this (PDN-1041, PDN-0112, OpenROAD issue 8770).

global_connect skips dont_touch instances (ODB-0383), so `pre_pdn.tcl` releases them and `post_pdn.tcl` holds them again once every supply pin is on a net. Signal pins are kept off the left and right sides, where the VDDH strap leaves the block.

The kit's PDN stops with PDN-0185 on a core under 53.6 um on a side, which sets the die rather than the cell area does.

## Timing

`timing_tt.tcl` reports one path through each arc of the central cells at tt from `6_final.odb`, its SDC and SPEF, with the kit's and our tt Liberty. `timing_tt.txt` is its output.
