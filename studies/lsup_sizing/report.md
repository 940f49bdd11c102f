# us_lsup_x1 sizing sweep

The core of us_lsup_x1 switches only when a thick pull-down, gate at VDD, sinks more current than the cross-coupled thick load that still holds the same node at VDDH. We size the pull-downs (sg13_hv_nmos) and the loads (sg13_hv_pmos) so that, with the drain at VDDH/2, the pull-down current is at least 2 times the current of the load with its gate at 0 V, at every point below. We aim for 2.2 so that extraction has room to take some of it. The whole cells are then run in a transient at every point.

Made by `.venv/bin/python studies/lsup_sizing/sweep.py` on Sun Dec 20 04:05:06 UTC 2026 with ngspice-45, one thread per ngspice run and 2 runs at a time, in 4.2 min. The decks and ngspice outputs are left in `build/lsup_sizing`.

## Drawn sizes

The sizes are read from `cells/us_lsup_x1.spice`.

| Instance | Role | Model | W total (um) | Fingers | L (um) |
| --- | --- | --- | --- | --- | --- |
| XMN3 | input inverter | sg13_lv_nmos | 0.825 | 1 | 0.13 |
| XMP3 | input inverter | sg13_lv_pmos | 1.26 | 1 | 0.13 |
| XMN1, XMN2 | pull-downs | sg13_hv_nmos | 5.4 | 3 | 0.45 |
| XMP1, XMP2 | cross-coupled loads | sg13_hv_pmos | 0.3 | 1 | 0.45 |
| XMN4 | first inverter, from xb | sg13_hv_nmos | 0.7 | 1 | 0.45 |
| XMP4 | first inverter, from xb | sg13_hv_pmos | 0.3 | 1 | 0.4 |
| XMN5 | output inverter, from yb | sg13_hv_nmos | 0.74 | 2 | 0.45 |
| XMP5 | output inverter, from yb | sg13_hv_pmos | 1.44 | 1 | 0.4 |

Y is taken from xb through two thick inverters, the first from xb to yb and the output inverter from yb to Y, a form chosen for balanced edges. The drawn core is the pick of the balance study (Balanced edges for us_lsup_x1 and us_lsupen_x1, section us_lsup_x1 trade-off and pick), a pull-down of 5.4 um in 3 fingers of 1.8 um with 0.3/0.45 um loads.

The first drawing took Y from x through one inverter, and the least-area rule below was written to size its core. That rule belongs to the first drawing and no longer sets the drawn core. We keep it to show what the swept grid gives for that form. Its candidate cells take Y from x through an inverter with the drawn output inverter's sizes, after the drawn input inverter.

The least-area pairing that reaches 2.2 is a pull-down of 1.5 um in one finger with 0.3/1.8 um loads, and with Y from x it falls in 1370 ps at tt against 637 ps for sg13g2_LevelUp in the same deck. The rule therefore takes, among the pairings whose margin is at least 2.2 at every point and which switch in the transient at every point, the one with the least gate area whose tt fall delay (A to Y, 10 fF) is at most 700 ps, 10% over sg13g2_LevelUp's. Ties go to fewer fingers, then to the larger margin. On the swept grid it picks a pull-down of 3 um in 2 fingers of 1.5 um with 0.3/0.9 um loads (worst margin 2.275, tt fall 692 ps).

The drawn core, a pull-down of 5.4 um in 3 fingers of 1.8 um with 0.3/0.45 um loads, has 1.89 um2 more gate than the rule's pick and a worst margin of 2.255, at ss_skew mos_sf 25 C. The margins, transients and cross-checks below are for the drawn core, which sweep.py takes by default (`--core` names another).

The input inverter is 1.5 times as wide as the first stage of sg13g2_buf_1. Widths in the netlists are totals over all fingers, as in the kit's standard-cell netlists (sg13g2_buf_4 has w=2.96u with ng=4). The kit's LVS reader takes `w` times `m` as the width and does not use `ng`, and its default simplification combines parallel fingers in the layout, so the total width is what LVS compares. The four core devices have 5.13 um2 of gate and a diffusion footprint of 10.72 um2 (W times the gate length plus the kit model's 0.34 um end and 0.38 um shared source/drain lengths).

## Operating points

ss_skew runs the thick devices with both the `mos_ss` and the `mos_sf` section of the kit's `cornerMOShv.lib`, and the thin devices with `mos_ss` of `cornerMOSlv.lib`. The locked corners use the same section for thin and thick devices.

| Point | Thick section | Thin section | VDD (V) | VDDH (V) | Temperature (C) |
| --- | --- | --- | --- | --- | --- |
| ss_skew | mos_ss | mos_ss | 1.08 | 3.60 | -40 |
| ss_skew | mos_ss | mos_ss | 1.08 | 3.60 | 25 |
| ss_skew | mos_ss | mos_ss | 1.08 | 3.60 | 125 |
| ss_skew | mos_sf | mos_ss | 1.08 | 3.60 | -40 |
| ss_skew | mos_sf | mos_ss | 1.08 | 3.60 | 25 |
| ss_skew | mos_sf | mos_ss | 1.08 | 3.60 | 125 |
| tt | mos_tt | mos_tt | 1.20 | 3.30 | 25 |
| ss | mos_ss | mos_ss | 1.08 | 3.00 | 125 |
| ff | mos_ff | mos_ff | 1.32 | 3.60 | -40 |

## Margin of the drawn core

| Point | Section | VDD (V) | VDDH (V) | Temperature (C) | Pull-down (uA) | Load (uA) | Margin |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_skew | mos_ss | 1.08 | 3.60 | -40 | 184.68 | 68.59 | 2.692 |
| ss_skew | mos_ss | 1.08 | 3.60 | 25 | 152.18 | 59.11 | 2.575 |
| ss_skew | mos_ss | 1.08 | 3.60 | 125 | 126.86 | 47.27 | 2.684 |
| ss_skew | mos_sf | 1.08 | 3.60 | -40 | 220.63 | 93.88 | 2.350 |
| ss_skew | mos_sf | 1.08 | 3.60 | 25 | 180.41 | 80.02 | 2.255 |
| ss_skew | mos_sf | 1.08 | 3.60 | 125 | 147.68 | 62.61 | 2.359 |
| tt | mos_tt | 1.20 | 3.30 | 25 | 308.31 | 62.66 | 4.920 |
| ss | mos_ss | 1.08 | 3.00 | 125 | 123.03 | 34.36 | 3.581 |
| ff | mos_ff | 1.32 | 3.60 | -40 | 640.89 | 101.33 | 6.325 |

The worst margin is 2.255, at ss_skew mos_sf 25 C. For this core the lowest ss_skew margin is 2.255 with `mos_sf` and 2.575 with `mos_ss`, so `mos_sf` is the harder section. The worst points in the trade-off table below show that the harder section changes with the load length, so both stay in every run.

## Sweep

The pull-downs were swept over finger widths of 0.5 to 1.8 um in 0.1 um steps with 1 to 4 fingers, at most 6 um in all and L 0.45 um. The loads were swept over W 0.3, 0.4, 0.5 um and L 0.45 to 2 um. That is 53 pull-downs against 51 loads. Each device is simulated alone with its drain held at VDDH/2 by a voltage source (`core_dc.sp.in`), so every pairing's margin is the ratio of two operating-point currents. Candidate cells take Y from x, as the first drawing did.

1015 pairings reach 2.2 at every point. The 100 that rank ahead of the rule's pick all fall in more than 700 ps at tt.

With Y from x, the price of the long load is the fall of Y, which waits for x to be charged through the load. For each load length at W 0.3 um the table gives the smallest pull-down that reaches 2.2, and the delays of that candidate cell (Y from x, 10 fF) at tt and ss. The drawn core is the row for 0.3/0.45 um loads, here with Y from x.

| Load W/L (um) | Pull-down W (um) | Fingers | Worst margin | Worst point | Gate area (um2) | tt rise/fall delay (ps) | ss rise/fall delay (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.3/0.45 | 5.4 | 3 | 2.255 | ss_skew mos_sf 25 C | 5.13 | 171/481 | 310/809 |
| 0.3/0.5 | 5.1 | 3 | 2.324 | ss_skew mos_sf 25 C | 4.89 | 174/504 | 316/853 |
| 0.3/0.6 | 4.4 | 4 | 2.257 | ss_skew mos_sf -40 C | 4.32 | 182/532 | 334/904 |
| 0.3/0.7 | 3.9 | 3 | 2.308 | ss_skew mos_sf -40 C | 3.93 | 192/593 | 359/1013 |
| 0.3/0.8 | 3.4 | 2 | 2.316 | ss_skew mos_sf -40 C | 3.54 | 202/638 | 381/1088 |
| 0.3/0.9 | 3 | 2 | 2.275 | ss_skew mos_sf -40 C | 3.24 | 215/692 | 411/1179 |
| 0.3/1 | 2.7 | 3 | 2.202 | ss_skew mos_sf -40 C | 3.03 | 232/754 | 447/1289 |
| 0.3/1.1 | 2.6 | 2 | 2.387 | ss_skew mos_sf -40 C | 3.00 | 233/815 | 449/1386 |
| 0.3/1.2 | 2.4 | 2 | 2.394 | ss_skew mos_sf -40 C | 2.88 | 244/880 | 475/1495 |
| 0.3/1.3 | 2.2 | 2 | 2.349 | ss_skew mos_ss -40 C | 2.76 | 258/947 | 507/1609 |
| 0.3/1.4 | 2 | 2 | 2.272 | ss_skew mos_ss -40 C | 2.64 | 276/1017 | 546/1728 |
| 0.3/1.5 | 1.8 | 1 | 2.271 | ss_skew mos_ss -40 C | 2.52 | 300/1132 | 605/1942 |
| 0.3/1.6 | 1.7 | 1 | 2.272 | ss_skew mos_ss -40 C | 2.49 | 313/1209 | 634/2073 |
| 0.3/1.7 | 1.6 | 1 | 2.257 | ss_skew mos_ss -40 C | 2.46 | 327/1288 | 667/2208 |
| 0.3/1.8 | 1.5 | 1 | 2.226 | ss_skew mos_ss -40 C | 2.43 | 345/1370 | 707/2349 |
| 0.3/1.9 | 1.5 | 1 | 2.345 | ss_skew mos_ss -40 C | 2.49 | 345/1454 | 705/2488 |
| 0.3/2 | 1.4 | 1 | 2.289 | ss_skew mos_ss -40 C | 2.46 | 365/1541 | 751/2639 |

## Transient of us_lsup_x1

The deck `cell_tran.sp.in` runs the netlist file `cells/us_lsup_x1.spice`, with A a 50 MHz square wave from 0 to VDD (100 ps edges) and 10 fF on Y, for three periods. Y is read at the end of each half period and must be above 90% of VDDH while A is high and below 10% while A is low. Delays run from A at VDD/2 to Y at VDDH/2, and transition times from 10% to 90% of VDDH, on the second period.

| Point | Lowest high (V) | Highest low (V) | Rise delay (ps) | Fall delay (ps) | Rise time (ps) | Fall time (ps) | Levels |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_skew mos_ss -40 C | 3.600 | 0.000 | 398 | 499 | 134 | 136 | pass |
| ss_skew mos_ss 25 C | 3.600 | 0.000 | 461 | 564 | 150 | 155 | pass |
| ss_skew mos_ss 125 C | 3.600 | 0.000 | 556 | 639 | 179 | 191 | pass |
| ss_skew mos_sf -40 C | 3.600 | 0.000 | 332 | 453 | 94 | 115 | pass |
| ss_skew mos_sf 25 C | 3.600 | 0.000 | 387 | 512 | 107 | 132 | pass |
| ss_skew mos_sf 125 C | 3.600 | 0.000 | 471 | 579 | 131 | 165 | pass |
| tt mos_tt 25 C | 3.300 | 0.000 | 377 | 382 | 126 | 138 | pass |
| ss mos_ss 125 C | 3.000 | 0.000 | 628 | 643 | 199 | 212 | pass |
| ff mos_ff -40 C | 3.600 | 0.000 | 257 | 260 | 86 | 102 | pass |

At tt Y rises in 377 ps and falls in 382 ps, against 553 and 637 ps for sg13g2_LevelUp. The longest rise delay is 628 ps (at ss mos_ss 125 C) and the longest fall delay 643 ps (at ss mos_ss 125 C). The two delays differ most at ss_skew mos_sf 25 C, where the fall is 125 ps later. Y's duty cycle moves from A's by that time over the period, so a 40% to 60% duty window alone needs a period of at least 1.25 ns there (799 MHz).

Kit references from the same deck at tt: sg13g2_buf_1 (Y and its thresholds at VDD) and sg13g2_LevelUp.

| Cell | Lowest high (V) | Highest low (V) | Rise delay (ps) | Fall delay (ps) | Rise time (ps) | Fall time (ps) | Levels |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_buf_1 | 1.200 | 0.000 | 90 | 91 | 72 | 57 | pass |
| sg13g2_LevelUp | 3.300 | 0.000 | 553 | 637 | 186 | 205 | pass |

## Cross-checks

The sweep holds the probe's devices (pull-down 1.0/0.45 um, load 0.3/0.45 um), whose currents must match the Skew probe note (section Results):

| Section | Temperature (C) | Pull-down, probe (uA) | Pull-down, sweep (uA) | Load, probe (uA) | Load, sweep (uA) |
| --- | --- | --- | --- | --- | --- |
| mos_ss | -40 | 32.86 | 32.86 | 68.59 | 68.59 |
| mos_ss | 25 | 27.26 | 27.26 | 59.11 | 59.11 |
| mos_ss | 125 | 23.05 | 23.05 | 47.27 | 47.27 |
| mos_sf | -40 | 39.43 | 39.43 | 93.88 | 93.88 |
| mos_sf | 25 | 32.43 | 32.43 | 80.02 | 80.02 |
| mos_sf | 125 | 26.89 | 26.89 | 62.61 | 62.61 |

A second deck (`cross_dc.sp.in`) sweeps one drain node from 0 to VDDH in 0.05 V steps at the worst point (ss_skew mos_sf 25 C). The node feeds, each through its own zero-volt meter, the drawn pull-down, one of its fingers alone, the same total width split into 6 fingers, and the drawn load. The data file is read on its own, and the row at VDDH/2 is compared with the operating points.

| Quantity | Operating points | Drain sweep |
| --- | --- | --- |
| pull-down at VDDH/2 (uA) | 180.41 | 180.41 |
| load at VDDH/2 (uA) | 80.02 | 80.04 |
| margin | 2.255 | 2.254 |
| same width in 6 fingers over the pull-down | | 0.966 |
| pull-down over one of its 3 fingers | | 3.000 |
| pull-down with drain at 0 V (uA) | | 0.000 |
| load with drain at VDDH (uA) | | 0.000 |

Splitting the width into 6 fingers leaves the current nearly unchanged, so the model takes `w` as the total over `ng` fingers. Had it taken `w` per finger, the split device would carry about 2 times the current. The currents vanish at the rails, as they do for correctly connected devices.

By hand, the probe's figures at mos_sf 25 C scaled by W for the pull-down and by W/L for the load give 175.1 and 80.0 uA, a margin of 2.19 against 2.255 from the sweep.

## us_lsdn_x1

A thick inverter on VDD takes A, so no thin gate sees the VDDH level, and a thin inverter with the output devices of sg13g2_buf_1 drives Y. The sizes are read from `cells/us_lsdn_x1.spice`.

| Instance | Role | Model | W total (um) | Fingers | L (um) |
| --- | --- | --- | --- | --- | --- |
| XMN1 | thick inverter | sg13_hv_nmos | 0.72 | 2 | 0.45 |
| XMP1 | thick inverter, body at VDD | sg13_hv_pmos | 1.3 | 2 | 0.45 |
| XMN2 | output inverter | sg13_lv_nmos | 0.74 | 1 | 0.13 |
| XMP2 | output inverter | sg13_lv_pmos | 1.12 | 1 | 0.13 |

The layout shares one poly gate between the thick NMOS and PMOS, so both have the same length and finger count, and the thin NWell band that holds the thick PMOS limits the width of each finger. The thick PMOS sees only VDD across its gate when A is low, so it is the wider device.

The same transient deck runs the cell with A from 0 to the input high level and Y read against VDD. Delays run from A at half its swing to Y at VDD/2.

| Point | Lowest high (V) | Highest low (V) | Rise delay (ps) | Fall delay (ps) | Rise time (ps) | Fall time (ps) | Levels |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt mos_tt 25 C, A high 3.30 V | 1.200 | 0.000 | 77 | 345 | 76 | 120 | pass |
| ss mos_ss 125 C, A high 3.00 V | 1.080 | 0.000 | 117 | 554 | 114 | 196 | pass |
| ss mos_ss 125 C, A high 3.30 V | 1.080 | 0.000 | 113 | 559 | 114 | 196 | pass |
| ff mos_ff -40 C, A high 3.60 V | 1.320 | 0.000 | 49 | 217 | 52 | 76 | pass |
| ff mos_ff -40 C, A high 3.30 V | 1.320 | 0.000 | 53 | 215 | 52 | 76 | pass |
