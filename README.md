# usableshift

usableshift is a library of double-height level shifters and isolation cells for the IHP SG13G2 open PDK. The cells are 7.56 um tall (two `CoreSite` rows) and sit in ordinary rows beside `sg13g2_stdcell` cells, so 1.2 V clock logic can drive 3.3 V blocks and take 3.3 V control bits without a pad ring in between. Both outer Metal1 rails are VSS and the middle rail is VDD. The 3.3 V supply of the up-shifters (VDDH) is never on a rail. It reaches each cell as a Metal2 bar that a block feeds from a Metal3 strap.

## Cells

| Cell | Function | Inputs (level) | Output (level) | Supplies | Status |
| --- | --- | --- | --- | --- | --- |
| us_fill_dh | filler with well ties | | | VDD VSS | drawn |
| us_isolo_x1 | Y = A & EN (EN low clamps Y low) | A, EN (VDD) | Y (VDD) | VDD VSS | drawn |
| us_lsup_x1 | Y = A | A (VDD) | Y (VDDH) | VDD VDDH VSS | drawn |
| us_lsdn_x1 | Y = A | A (VDDH) | Y (VDD) | VDD VSS | drawn |
| us_lsupen_x1 | Y = A & EN (EN low clamps Y low) | A (VDD), EN (VDDH) | Y (VDDH) | VDD VDDH VSS | drawn |
| us_lsup_x4 | Y = A | A (VDD) | Y (VDDH) | VDD VDDH VSS | planned |
| us_lsdn_x4 | Y = A | A (VDDH) | Y (VDD) | VDD VSS | planned |
| us_isohi_x1 | Y = A \| !EN (EN low clamps Y high) | A, EN (VDD) | Y (VDD) | VDD VSS | planned |
| us_lsupdiff_x2 | Y = A, with A_N = !A | A, A_N (VDD) | Y (VDDH) | VDD VDDH VSS | planned |

Every item of the plan that is not built yet is a row of `signoff/pending`.

| Cell | Size (um) | Area (um2) |
| --- | --- | --- |
| us_fill_dh | 0.96 x 7.56 | 7.26 |
| us_isolo_x1 | 1.92 x 7.56 | 14.52 |
| us_lsdn_x1 | 3.84 x 7.56 | 29.03 |
| us_lsup_x1 | 11.52 x 7.56 | 87.09 |
| us_lsupen_x1 | 12.96 x 7.56 | 97.98 |

The areas are those that `signoff run signoff/central.toml` reported in build/signoff/central/report.json.

us_isolo_x1 has its NAND2 in the lower row and its output inverter in the upper row. The NAND output crosses the VDD rail on poly through a gap in the NWell tie, so the cell is four sites wide.

us_lsdn_x1 takes the 3.3 V input on a thick inverter in the lower row, with its NMOS below the thin NWell band and its PMOS inside it under one ThickGateOx. A thin inverter in the upper row drives Y.

us_lsup_x1 is laid out in x as a thin zone (input inverter), a p+ guard ring, the thick pull-downs, the VDDH NWell and the thick NMOS of its two output inverters. Each pull-down has three fingers of 1.8 um. In the VDDH NWell the output PMOS lies in the lower row with a horizontal gate, and the two loads stand as columns on its VDDH diffusion row. MP2's gate lies under the VDD rail with its drain on the xb wire, and MP1's drain is on the x wire. An NWell tie strip runs from the lower row under the VDD rail and carries VDDH to the first inverter's PMOS in the upper row. The first inverter takes xb and, with a wide NMOS against a narrow PMOS, switches at a low input level, so that it answers early on the slow rise of xb. The output inverter takes its output yb. The sizes come from the balance study in `studies/lsup_sizing/balance.md`. The VDDH pin is a Metal2 bar over the tie strip, kept between the lower VSS rail and the VDD rail.

us_lsup_x1 is 24 sites wide, against the 17 to 18 that the plan estimated. Along the cell the thin NWell of the input inverter ends at 1.36 um, the guard ring keeps NW.f1 (0.62 um) from it, and the pull-down Activ starts TGO.b and TGO.a (0.27 um each) further on. The three pull-down fingers make a row 2.79 um wide, which ends at 5.67 um. The VDDH NWell starts NW.d1 (0.62 um) beyond it and encloses its PMOS by NW.c1 (0.62 um), and the PMOS span of 1.62 um is set by the 1.44 um output PMOS. NW.c1 closes the NWell at 9.15 um, and the template's side margin of 2.10 um (NW.b1 of 1.80 um against a kit NWell that reaches 0.30 um into the cell) brings the cell to 11.25 um, which rounds up to 24 sites. Summing the same rules with the pull-downs moved beyond the VDDH NWell gives about 9.81 um (21 sites), but that arrangement is not drawn. Neither sum fits 18 sites (8.64 um).

us_lsupen_x1 has the same input stage, guard ring, pull-downs and loads as us_lsup_x1 (drawn by the same code in `usableshift/cells/shifter_core.py`), so its core has the same contention margin. Its first inverter from xb has a 1.05 um NMOS in two fingers, and its output stage is a thick NOR2 on VDDH of yb and ENB, where ENB comes from a small thick inverter on EN. EN low turns the series ENB PMOS off and the parallel ENB NMOS on, so Y is held at VSS whatever A and VDD do. The ENB PMOS (2.64 um) lies under the VDDH row that carries the two loads, the yb PMOS (1.44 um) stands right of the tie strip, and the NOR2 NMOS sit at the right side. The first inverter and the EN inverter are in the upper row, and a poly jumper takes yb down to the NOR2. A wider yb PMOS would speed the rise of Y but loads yb and slows the fall by more (balance study). The cell is 27 sites wide. The yb PMOS column ends at 9.78 um, the VDDH NWell encloses it by NW.c1 to 10.40 um, and the 0.74 um NOR2 NMOS then needs NW.d1 (0.62 um) from that NWell and 0.92 um from the side (NW.d1 against a neighbour's NWell), 12.68 um in all.

## Using the library

| Commands | What they do |
| --- | --- |
| `make library` | builds GDS, LEF, the extracted netlists, Liberty at tt, ss and ff and the Verilog models under build/, and runs the template check (the main job) |
| `make test` | runs the unit tests |
| `make check-template` | measures the thick-zone spacings of the built GDS against the layout rules and the kit's NWell overhang |
| `make rowtest` | places and routes `block/rowtest_central` with OpenROAD-flow-scripts in build/rowtest_central, on `NUM_CORES` cores |
| `make check-port-domain` | checks the 3.3 V ports and VDDH of the routed block |
| `make toggle-compare` | runs the toggle search of us_lsup_x1 at tt on a KLayout-PEX extraction beside signoff's and a hand estimate, and writes `doc/toggle_second_method.md` |
| `make signoff` | runs `signoff run signoff/central.toml` |
| `make update-views` | copies the built LEF, Liberty and Verilog into views/, which are the committed views |

`make library` and `make test` create `.venv` when it is missing, from the machine's Python 3.12 (found without HOME), with uv. The packages are in `pyproject.toml`, and ihp-gdsfactory 2.0.1 is added with `--no-deps`. The generators draw with `klayout.db`. The layer numbers come from ihp-gdsfactory where it imports, else from the table in `usableshift/layers.py`, and a unit test compares that table with the kit's `sg13g2.map`.

## Views

| View | Built by | Committed copy |
| --- | --- | --- |
| LEF abstract | `make lef`, from the GDS | `views/lef/CELL.lef` |
| Liberty | `make liberty`, from our own ngspice runs on the netlists that `signoff extract` writes | `views/lib/usableshift_central_CORNER.lib` |
| Verilog | `make verilog`, with specify delays from the tt Liberty | `views/verilog/CELL.v` |

The Liberty files are named as the kit names its own (`typ_1p20V_3p30V_25C`, `slow_1p08V_3p00V_125C`, `fast_1p32V_3p60V_m40C`). The slow Liberty is at 125 C, as the kit's is, and at ss and -40 C the cells can be slower than it. The corners are read from the locked `signoff/central.limits.toml`. The characteriser (`usableshift/characterise/`) runs one ngspice process for each arc and corner over the kit's 7 by 7 slew and load grid, with one thread a run. The up-shifter's Y is characterised against VDDH and the down-shifter's A is driven from 0 to VDDH. Each pin names its `related_power_pin`, and the shifters carry `is_level_shifter` and `level_shifter_type`. Under `USE_POWER_PINS` the Verilog models follow one written rule, `supply_rule` in `usableshift/verilog_models.py`. An output is X while a supply that it needs (its own, and the supply of each input that it reads) is below 90% of its value. The exception is an isolation cell whose enable holds the output. us_lsupen_x1 gives 0 while EN is low and VDDH is up, even with VDD off. Its core floats while VDD is off, as that of us_lsup_x1 does, and can then draw current from VDDH. us_isolo_x1 and us_lsupen_x1 carry `is_isolation_cell`, `isolation_cell_enable_pin`, `isolation_cell_data_pin` and `clamp_0_function` in their Liberty.

Delays at tt from `views/verilog` (the Liberty point at a 0.3294 ns input slew and 10 fF), beside sg13g2_buf_1 from the kit's Liberty at the same point:

| Cell and arc | Rise (ps) | Fall (ps) |
| --- | --- | --- |
| us_isolo_x1 A to Y | 174 | 159 |
| us_isolo_x1 EN to Y | 173 | 149 |
| us_lsdn_x1 A to Y | 23 | 489 |
| us_lsup_x1 A to Y | 552 | 476 |
| us_lsupen_x1 A to Y | 604 | 525 |
| us_lsupen_x1 EN to Y | 262 | 317 |
| sg13g2_buf_1 A to X | 161 | 158 |

us_lsdn_x1's rise is short because its thick input inverter switches near 0.6 V, long before A reaches half of its 3.3 V swing, and at the slowest input slews the table's rise delay is negative. Its fall waits on the thick PMOS, whose gate sees only VDD.

All geometry comes from `template/double_height.toml`, and the cell generators are in `usableshift/cells/`. Hand-written netlists in `cells/` are the LVS schematics.

## Sign-off

The project needs the machine's `signoff` command, which judges the built views with the kit's DRC deck, Magic and netgen, ngspice and OpenSTA. Nothing is signed off unless the last line of `signoff run` reads SIGNOFF PASS. Items that are not met yet are listed in `signoff/pending` with their reasons, and CI prints that list. The specification part, `signoff/central.limits.toml`, is a locked copy and is never edited here.

`.ci/run` installs what it needs, runs `make test`, `make library`, `make rowtest` with `make check-port-domain`, and one whole `signoff run signoff/central.toml`, then prints `signoff/pending` and the wall time and core-minutes of each stage. The fill cell has no logic, so `benches/fill_leakage.sp` bounds its VDD leakage in place of the logic and arcs checks.

## Routed test block

`block/rowtest_central/` places and routes every central cell beside kit flip-flops, a NAND gate and buffers with OpenROAD-flow-scripts on the `ihp-sg13g2` platform (`make rowtest`, after `make library`). The flow fixes our cells in R0 on row pairs with VSS at the bottom, puts one us_lsup_x1 with its VDDH bar under a VDD power strap, and draws VDDH itself after the PDN as a Metal3 strap with a Via2 onto each shifter's bar and a block pin, since pdngen does not route a secondary supply pin. `make check-port-domain` then shows from the routed netlist that each 3.3 V port meets only a shifter pin of its level and that VDDH reaches no kit cell. signoff's routed check runs the kit's DRC and LVS on the block's GDS. The block's own notes are in `block/rowtest_central/README.md`, and its timing at tt is in `block/rowtest_central/timing_tt.txt`.

The LEF gives `SYMMETRY Y`, because a flip about X would put a double-height cell's VSS rails on VDD rails, and the detailed placer does so without a complaint from `check_placement`. Each input carries `ANTENNAGATEAREA` and each output `ANTENNADIFFAREA`, measured from the GDS, and us_fill_dh is `CORE SPACER`. The Liberty tables use the kit's template names (`TIMING_DELAY_7x7ds1`, `POWER_7x7ds1`), so that they survive a flow that merges the Liberty files under the kit's header.

## Benches

signoff runs our benches on the extracted netlists at all five locked corners and judges their figures against the specification's rows.

| Bench | Source | Figure | What it does |
| --- | --- | --- | --- |
| isolation | `benches/isolation.sp`, `usableshift/benches/isolation.py` | `lsupen_y_v`, `isolo_y_v` | Holds EN low with A low and high after the supplies ramp up, and for us_lsupen_x1 also with VDD at 0 V. The post script prints each cell's Y farthest from 0 V. |
| contention | `usableshift/benches/contention.py`, `benches/contention.sp` | `margin` | Holds the cross-coupled node of us_lsup_x1 and us_lsupen_x1 at VDDH/2 on both sides, with the load's gate at 0 V and the pull-down's gate at VDD, at -40, 25 and 125 C. It prints the least ratio of pull-down to load current. |
| toggle | `usableshift/benches/toggle.py`, `benches/toggle/` | `CELL_over_kit` | Bisects, at each corner, the highest square-wave rate at which each cell's Y still swings from below 10% to above 90% of its rail with a duty from 40% to 60%, beside sg13g2_LevelUp, sg13g2_LevelDown and sg13g2_and2_1 in the same bench, and prints our rate over the kit cell's. |
| ramps | `usableshift/benches/ramps.py`, `benches/ramps/` | `mismatches` | Ramps VDD before VDDH and VDDH before VDD (and both down) with the inputs held at each value, and samples Y at the end of each plateau in ngspice and in Icarus on the power-aware models. It counts the samples where the two disagree. |

An extracted netlist is flat, so a deck cannot put a source on the node inside the cell. The contention bench therefore writes a copy of each cell in which the pull-down's and the load's terminals on the node become ports of their own, each held at VDDH/2 by its own source, so that the two currents are read apart. On the schematic at the balance study's worst point (ss_skew with the `mos_sf` thick section, 25 C) it gives the study's 2.255 (`tests/test_contention.py`).

In the ramps bench a sample is X where the supply rule of the models says X. Elsewhere Y below 10% of its own rail reads 0, above 90% reads 1, and a value between is a mismatch. Each plateau is 40 ns after a 10 ns ramp, and Y is sampled 1 ns before the plateau ends.

The figures of the last whole run of `signoff run signoff/central.toml` (build/signoff/central/spec/values.csv) are below.

| Figure | tt | ss | ff | ss_skew | sf_skew | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| lsupen_y_v (V) | 1.1e-7 | 3.6e-7 | 5.8e-8 | 7.2e-8 | 6.6e-8 | -0.1 to 0.1 |
| isolo_y_v (V) | 5.4e-8 | 6.5e-7 | 5.2e-8 | 1.1e-9 | 7.1e-9 | -0.1 to 0.1 |
| margin, least of -40, 25, 125 C | 4.92 | 3.39 | 6.07 | 2.57 | 2.25 | at least 2 |
| mismatches | 0 | 0 | 0 | 0 | 0 | 0 |

The margin is lowest at 25 C at every corner but ff, where it is lowest at 125 C, and the two cells and both sides give the same value, because the cores are equal. The least, 2.255 at sf_skew and 25 C, is the balance study's figure for the drawn core.

The toggle rates per cell and corner, the lowest rate of each cell, the rates before and after the redraw of the up-shifters and the misses are in `doc/toggle.md`, which `usableshift/benches/toggle_report.py` writes from a signoff run. Every cell meets its row at every corner. In the last whole run us_lsup_x1 reaches 2.46 (tt) to 5.52 (sf_skew) times sg13g2_LevelUp's rate, and us_lsupen_x1 reaches 1.88 (tt) to 5.42 (sf_skew) times. The stretch row of us_lsup_x1 asks for 3 times and is missed at tt only. Being a stretch row, it gates nothing. Before the redraw they reached only 0.32 and 0.35 at tt, because their fall took about twice their rise. `make toggle-compare` checks the bench against a KLayout-PEX extraction of us_lsup_x1 and a hand estimate from its two delays (`doc/toggle_second_method.md`). On the redrawn cell at tt it gives 1596 MHz from the bench's extraction, 1382 MHz from KLayout-PEX and 1758 MHz by hand.
