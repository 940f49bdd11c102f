# Toggle rate

This file is written by `usableshift/benches/toggle_report.py` from the bench's own results (`toggle.csv` in each corner's folder of a signoff run), and each ratio is checked against signoff's `spec/values.csv` of the same run. Edit `benches/toggle/toggle.md.in` and run the generator again rather than editing this file.

```sh
signoff run signoff/central.toml
.venv/bin/python -m usableshift.benches.toggle_report --run build/signoff/central
```

The rates below come from a whole run of the first command on the cells and views of the commit that last changed this file.

## Bench

The toggle bench (`usableshift/benches/toggle.py`, deck template `benches/toggle/toggle.sp.in`) finds the highest rate at which each central cell passes a square wave from input to output, and the same rate of the kit cell that does the same job. signoff runs it once per corner as a command bench, and the locked rows judge our rate over the kit cell's.

| Cell | Input | Held | Y rail | Kit cell |
| --- | --- | --- | --- | --- |
| us_lsup_x1 | A through sg13g2_buf_1 on VDD | | VDDH | sg13g2_LevelUp (i through sg13g2_buf_1) |
| us_lsupen_x1 | A through sg13g2_buf_1 on VDD | EN at VDDH | VDDH | sg13g2_LevelUp |
| us_lsdn_x1 | A from a 0 to VDDH source | | VDD | sg13g2_LevelDown (pad from the same source) |
| us_isolo_x1 | A through sg13g2_buf_1 on VDD | EN at VDD | VDD | sg13g2_and2_1 (A through sg13g2_buf_1, B at VDD) |

The source is a pulse with 50 ps ramps (0 to 100%) and a 50% duty cycle at its mid-points. Y carries 10 fF. A of sg13g2_and2_1 is the input next to the output in its NMOS stack, so it is the faster of the two and the kit's rate is not understated.

Each run lasts 4 periods for settling, 8 judged periods and a quarter period more. A rate passes when, in each judged period, Y rises above 90% and falls below 10% of its own rail, and the share of the period that Y spends above half its rail lies from 40% to 60%. The share is the time above half over a window of one whole period, which equals the high time of a periodic wave wherever the window starts. The rate that the bench gives is the highest passing frequency found, and the limit that bound it is the one that failed at the next frequency up.

## Search

One ngspice process searches one cell at one corner. Its control block bisects an index over 512 log-spaced frequencies from 1 MHz to 10 GHz, so neighbouring frequencies are 1.8% apart (ln(10^4) / 512 = 0.0180, below ln 1.02 = 0.0198). The floor is run first and the ceiling second, and then the bracket of 512 steps is halved until it is one step wide, which is 11 runs in all. The index is an integer because ngspice hands a number to `alterparam` with six digits only.

- A fail at the floor ends the search. The cell's rate is then 0, which is printed as a miss and fails its row.
- A pass at the ceiling ends the search with an error, since the rate would lie above it.
- A kit rate of 0, or no kit rate, makes the bench exit non-zero, so its rows cannot pass.

Each run is a transient with its largest step at 1/100 of the period, interpolated onto a grid of the same step with `linearize`. We checked this step once at tt by searching us_lsup_x1 and us_isolo_x1 again with 1/400 of the period. Both searches ended on the same index, and the duty of us_lsup_x1 at 209 MHz moved from 60.12% to 60.00%.

The control block prints every step with its frequency, swing, duty, decision and the limit that failed. The bench reads the steps back and fails on a missing, garbled or out-of-order step, on a step whose decision does not follow from its printed figures, and on a search that never printed its end line, each with the log's name and line. Shares are rounded to 1e-6 before the control block judges them, so the six digits that ngspice prints give the same decision again.

## Netlists

| Cell | Netlist |
| --- | --- |
| us_lsup_x1, us_lsupen_x1, us_lsdn_x1, us_isolo_x1 | `signoff extract` of our GDS |
| sg13g2_and2_1, sg13g2_buf_1 | `signoff extract` of the kit's GDS, given by signoff in `$SIGNOFF_NETLIST` (both are in the bench's `cell` list) |
| sg13g2_LevelUp, sg13g2_LevelDown | schematic from the kit's `sg13g2_io.spi` |

signoff extracts only `sg13g2_stdcell` cells of the kit. With sg13g2_LevelUp in the bench's `cell` list, signoff stops with "the schematic of sg13g2_LevelUp has no .subckt sg13g2_LevelUp". The two pad-ring shifters are therefore run from their schematics, with no wiring parasitics, and the bench prints a note saying so at every corner. On the shifter rows, therefore, only our side carries wiring parasitics.

sg13g2_LevelDown's input passes through sg13g2_SecondaryProtection, a 2 um by 1 um rppd resistor with a dantenna diode to iovss and a dpantenna diode to iovdd. The dantenna model stalls ngspice. At ss (125 C) a single 1 MHz transient did not get past its first edge in two minutes, and at tt the search did not get past its second step in five minutes. The bench therefore replaces the dantenna with a 2.0 fF capacitor, its zero-bias junction capacitance from the `darea` and `dperim` models in the kit's `diodes.lib`. It also ties the resistor's substrate terminal (`sub!`, a global net by its name) to iovss, because in ngspice it is a node of its own that floats and gives singular-matrix warnings. Both changes apply at every corner.

We measured the effect once at tt, with one edge each way (50 ps source ramp, 10 fF, 5 ps largest step, pad at VDDH/2 to Y at VDD/2). The kit's netlist as it stands ran until just after the falling edge and then stopped with "Timestep too small" in the dantenna.

| sg13g2_LevelDown at tt | Rise (ps) | Fall (ps) |
| --- | --- | --- |
| kit netlist as it stands | 59.4 | 408.2 |
| as the bench runs it | 60.4 | 403.5 |
| change | +1.8% | -1.1% |

## Rates

| Cell | Corner | Ours (MHz) | Bound by | Kit cell | Kit (MHz) | Kit bound by | Ratio | Limit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| us_lsup_x1 | tt | 1596 | duty | sg13g2_LevelUp | 649 | duty | 2.458 | at least 1 |
| us_lsup_x1 | ss | 914 | duty | sg13g2_LevelUp | 274 | duty | 3.338 | at least 1 |
| us_lsup_x1 | ff | 2548 | duty | sg13g2_LevelUp | 791 | duty | 3.220 | at least 1 |
| us_lsup_x1 | ss_skew | 1358 | duty | sg13g2_LevelUp | 279 | duty | 4.870 | at least 1 |
| us_lsup_x1 | sf_skew | 1512 | duty | sg13g2_LevelUp | 274 | duty | 5.523 | at least 1 |
| us_lsupen_x1 | tt | 1219 | duty | sg13g2_LevelUp | 649 | duty | 1.877 | at least 1 |
| us_lsupen_x1 | ss | 710 | duty | sg13g2_LevelUp | 274 | duty | 2.595 | at least 1 |
| us_lsupen_x1 | ff | 2054 | duty | sg13g2_LevelUp | 791 | duty | 2.595 | at least 1 |
| us_lsupen_x1 | ss_skew | 1486 | swing | sg13g2_LevelUp | 279 | duty | 5.328 | at least 1 |
| us_lsupen_x1 | sf_skew | 1486 | duty | sg13g2_LevelUp | 274 | duty | 5.425 | at least 1 |
| us_lsdn_x1 | tt | 400 | duty | sg13g2_LevelDown | 289 | duty | 1.382 | at least 1 |
| us_lsdn_x1 | ss | 237 | duty | sg13g2_LevelDown | 184 | duty | 1.286 | at least 1 |
| us_lsdn_x1 | ff | 723 | duty | sg13g2_LevelDown | 470 | duty | 1.540 | at least 1 |
| us_lsdn_x1 | ss_skew | 168 | duty | sg13g2_LevelDown | 126 | duty | 1.334 | at least 1 |
| us_lsdn_x1 | sf_skew | 300 | duty | sg13g2_LevelDown | 198 | duty | 1.512 | at least 1 |
| us_isolo_x1 | tt | 4532 | duty | sg13g2_and2_1 | 4783 | swing | 0.947 | at least 0.9 |
| us_isolo_x1 | ss | 2738 | duty | sg13g2_and2_1 | 2943 | swing+duty | 0.931 | at least 0.9 |
| us_isolo_x1 | ff | 6612 | duty | sg13g2_and2_1 | 6978 | duty | 0.947 | at least 0.9 |
| us_isolo_x1 | ss_skew | 2890 | duty | sg13g2_and2_1 | 3162 | swing+duty | 0.914 | at least 0.9 |
| us_isolo_x1 | sf_skew | 3398 | duty | sg13g2_and2_1 | 3652 | duty | 0.931 | at least 0.9 |

At most corners the duty window binds our cells and the kit cells alike, so a cell's rate follows the difference between its rise and fall delays more than the delays themselves.

## Before and after the redraw

us_lsup_x1 and us_lsupen_x1 were redrawn with balanced edges (`studies/lsup_sizing/balance.md`). As first drawn, their fall waited for the weak load to charge the core node and took about twice their rise, so the duty left the window early. They now take Y from the other core node through two stages, the first of which switches low. The rates before the redraw come from the run `signoff run signoff/central.toml -j 2 --out build/signoff/before --only spec` at commit af58640, on the cells as drawn before the redraw, saved in `benches/toggle/rates_before_redraw.csv` by this generator's `--save`. The rates after come from the run named at the top of this file.

| Cell | Corner | Before (MHz) | Before ratio | After (MHz) | After ratio | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| us_lsup_x1 | tt | 205 | 0.316 | 1596 | 2.458 | at least 1 |
| us_lsup_x1 | ss | 129 | 0.470 | 914 | 3.338 | at least 1 |
| us_lsup_x1 | ff | 311 | 0.392 | 2548 | 3.220 | at least 1 |
| us_lsup_x1 | ss_skew | 269 | 0.965 | 1358 | 4.870 | at least 1 |
| us_lsup_x1 | sf_skew | 322 | 1.176 | 1512 | 5.523 | at least 1 |
| us_lsupen_x1 | tt | 229 | 0.352 | 1219 | 1.877 | at least 1 |
| us_lsupen_x1 | ss | 141 | 0.514 | 710 | 2.595 | at least 1 |
| us_lsupen_x1 | ff | 346 | 0.437 | 2054 | 2.595 | at least 1 |
| us_lsupen_x1 | ss_skew | 311 | 1.114 | 1486 | 5.328 | at least 1 |
| us_lsupen_x1 | sf_skew | 352 | 1.286 | 1486 | 5.425 | at least 1 |
| us_lsdn_x1 | tt | 400 | 1.382 | 400 | 1.382 | at least 1 |
| us_lsdn_x1 | ss | 237 | 1.286 | 237 | 1.286 | at least 1 |
| us_lsdn_x1 | ff | 723 | 1.540 | 723 | 1.540 | at least 1 |
| us_lsdn_x1 | ss_skew | 168 | 1.334 | 168 | 1.334 | at least 1 |
| us_lsdn_x1 | sf_skew | 300 | 1.512 | 300 | 1.512 | at least 1 |
| us_isolo_x1 | tt | 4532 | 0.947 | 4532 | 0.947 | at least 0.9 |
| us_isolo_x1 | ss | 2738 | 0.931 | 2738 | 0.931 | at least 0.9 |
| us_isolo_x1 | ff | 6612 | 0.947 | 6612 | 0.947 | at least 0.9 |
| us_isolo_x1 | ss_skew | 2890 | 0.914 | 2890 | 0.914 | at least 0.9 |
| us_isolo_x1 | sf_skew | 3398 | 0.931 | 3398 | 0.931 | at least 0.9 |

## Lowest rate over the corners

| Cell | Lowest rate (MHz) | Corner |
| --- | --- | --- |
| us_lsup_x1 | 914 | ss |
| us_lsupen_x1 | 710 | ss |
| us_lsdn_x1 | 168 | ss_skew |
| us_isolo_x1 | 2738 | ss |
| sg13g2_LevelUp | 274 | ss |
| sg13g2_LevelDown | 126 | ss_skew |
| sg13g2_and2_1 | 2943 | ss |

## Misses

| Row | Cell | Limit | Corners missed | Lowest ratio | Its corner |
| --- | --- | --- | --- | --- | --- |
| lsup_toggle_stretch (stretch, gates nothing) | us_lsup_x1 | at least 3 | tt | 2.458 | tt |

Each binding row that is missed stands in `signoff/pending` as `central:spec:ROW` with its lowest ratio and corner.

## Run count and time

| Corner | Runs | Core-minutes |
| --- | --- | --- |
| tt | 77 | 1.02 |
| ss | 77 | 0.97 |
| ff | 77 | 1.02 |
| ss_skew | 77 | 1.01 |
| sf_skew | 77 | 1.00 |
| all | 385 | 5.02 |

The core-minutes are the CPU time of the ngspice processes that the bench started, as the operating system counts it for child processes. The bench's own Python process is not counted. Started with nothing to do it takes about 1.1 s of CPU, so it adds under 0.1 core-minutes over the five corners. The plan allows about 10 core-minutes for the bench.

## Limits of the method

- The bisection assumes that a cell that passes at one frequency passes at every lower one. Only the floor, the ceiling and the bisection's own points are run, so a narrow failing band below the result would not be seen.
- Settling is not measured. Four periods are allowed for it, and each of the eight judged periods must then pass on its own.
- The ratio of two rates carries the step of both, so it is known to within about 1.8% either way.
