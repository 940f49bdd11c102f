Design review
=============

The plan was reviewed once before design work started. Three reviewers each hunted one kind of failure across the whole design (ordinary operation, limits and mode changes, budgets) and worked concrete cases with the kit's models and GDS. Every finding changed the plan. A later review of the plan in issue 6 raised three more cases, which are in the second table. After the first landing a further review of the changed plan found R11 to R15, which are in the third table. A review of the plan after the balanced up-shifters found R16 to R20, which are in the fourth table.

The step column gives the step of the order of work that builds the test or run covering a finding. The plan gained step 7 (balanced edges for the up-shifters) after the first landing, so the later steps moved by one.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
     - Step
   * - R1
     - high
     - The first us_lsupen_x1 clamped the node ahead of its output inverter, so EN low drove Y to VDDH instead of VSS. This held for both values of A and with VDD off.
     - The output stage is a thick NOR2 on VDDH of that node and ENB. EN low pulls Y to VSS with no path from VDDH, whatever A and VDD do.
     - The isolation bench (``benches/isolation.sp``) on the extracted us_lsupen_x1, EN low with A low and high and with VDD up and at 0 V, at all five corners. The row lsupen_clamp of ``signoff run signoff/central.toml`` reads the worst Y, 0.23 uV at ss (the limit is 0.1 V). Logic passes for the cell at tt, ss and ff in the same run. ``tests/faults/lsupen_no_clamp.patch`` turns the NOR2 back into an inverter in netlist and layout alike, and the faults check catches it by lsupen_clamp (3.6 V at ff against a limit of 0.1 V).
     - 4, 6 (fault)
   * - R2
     - high
     - At the starting sizes (NMOS 1.0/0.45 against PMOS 0.3/0.45) the pull-down gives only about half the load's current at mid-rail at ss_skew, so us_lsup_x1 does not switch. A cell sized to just switch at 125 C still fails at 25 C and -40 C.
     - Sizes come from a schematic sweep at ss_skew over -40, 25 and 125 C that asks for at least twice the load's current from the pull-down at mid-rail. Every up-shifter bench runs at ss_skew over the three temperatures.
     - The sizing sweep in ``studies/lsup_sizing/`` (report of the run of ``.venv/bin/python studies/lsup_sizing/sweep.py`` on 20 December 2026) gives the core as redrawn for balanced edges (pull-downs of 5.4 um in three fingers, loads of 0.3/0.45 um) a lowest margin of 2.255, at ss_skew with ``mos_sf`` and 25 C, and a transient of the drawn netlist switches at every point. The contention bench (``usableshift/benches/contention.py``) holds both sides of the extracted us_lsup_x1 and us_lsupen_x1 at VDDH/2 at all five corners and at -40, 25 and 125 C. In the last whole run of ``signoff run signoff/central.toml`` its lowest margin is 2.255 at sf_skew and 25 C, equal for both cells and both sides, and a unit test (``tests/test_contention.py``) runs the same bench on the schematic at the sweep's worst point and matches the sweep's 2.255 within 1%. The first drawing had 2.460 at -40 C.
     - 2 (sweep), 4 (bench)
   * - R3
     - high
     - The first toggle targets lay beyond the kit's own sg13g2_LevelUp, and the narrow duty window alone held the cell well below them. No toggle row could pass, so the cross-cut fault had nothing to break, and logic passed the cut cell.
     - Binding targets are committed after bench runs of the sized cell and of sg13g2_LevelUp. The ss target of us_lsup_x1 lies between the cut cell's rate and the clean cell's. The duty window is 45% to 55% for us_lsupdiff_x2 and 40% to 60% for the other cells. The search starts at 1 MHz, and no pass there is a listed miss. The first targets stay as stretch rows.
     - The toggle bench (``usableshift/benches/toggle.py``, ``tests/test_toggle.py``) runs sg13g2_LevelUp, sg13g2_LevelDown and sg13g2_and2_1 in the same search as our cells at every corner, with the window of 40% to 60%, and ``doc/toggle.md`` gives its rates from a signoff run. As first drawn, the clean us_lsup_x1 missed the ratio of 1.0 at tt, ss, ff and ss_skew (0.316 at tt), so the cross-cut fault is caught by logic instead (R11). Since the redraw with balanced edges both up-shifters meet their rows at every corner (2.46 and 1.88 at tt, their lowest). In the faults check of the last whole run of ``signoff run signoff/central.toml`` the cut cell fails logic.
     - 6
   * - R4
     - high
     - Scaled from an 8-core run, CI would take about 78 minutes on a 2-core machine against a limit of 60, partly because ``make library`` ran signoff a second time.
     - Budgets are in core-minutes, 100 in all. ``make library`` stops at the views, signoff runs once per configuration, and ``.ci/run`` prints each stage's wall time and core-minutes.
     - The stage table of ``.ci/run``, read at every review.
     - 1
   * - R5
     - high
     - Without a fast Liberty of our cells, OpenSTA cannot link them when it times the divider at the kit's fast corner, where hold on the control bits is judged.
     - The ff corner (1.32 V, 3.60 V, -40 C) is locked from the start and characterised with tt and ss. Liberty files are named as the kit names its own.
     - Logic and arcs at ff. Divider timing at the fast corner.
     - 3, 12 (divider)
   * - R6
     - high
     - The stock flow puts 1.2 V kit buffers on the divider's 3.3 V ports, because OpenSTA does not count a level shifter as a buffer. The output would swing only 1.2 V, a thin gate would see 3.3 V, and signoff does not judge supply domains.
     - ``DONT_BUFFER_PORTS = 1``, dont_touch on the shifters, the isolators and their 3.3 V nets, and kit buffers instantiated on the 1.2 V ports. Our port-domain check shows from the routed netlist that each 3.3 V port meets only a usableshift shifter pin. signoff's port-buffer item gets a row whose reason starts with 'tool:'.
     - ``make check-port-domain`` (``usableshift/port_domain.py``, tests in ``tests/test_port_domain.py``) runs in the rowtest stage of ``.ci/run`` on the power-aware netlist that ``make rowtest`` writes from rowtest_central's routed database. Each of the four 3.3 V ports meets one shifter pin and nothing else, and VDDH reaches only the VDDH pins of the two up-shifters and the block's VDDH port. The block's flow sets ``DONT_BUFFER_PORTS = 1`` and dont_touch on our cells and their 3.3 V nets (``block/rowtest_central/``). signoff's port-buffer item belongs to the timing checks of a block configuration, which ``central`` does not run, so its 'tool:' row waits for the divider.
     - 5 (first use, on rowtest_central), 12 (divider)
   * - R7
     - medium
     - The supply inductor and the decap resonate inside the scanned band, so pass and fail are not monotonic in frequency and a bisection can land anywhere. The droop at 0 pF is not an L di/dt figure, and the planned bank of us_lsup_x4 came too late in the order.
     - A fixed log-spaced frequency grid, with the lowest failing rate printed beside the LC resonance. A bank of 16 us_lsup_x1 driving 50 fF each. A second method at 20 pF (Q/C droop and ring period). The study runs at tt, because it reports and does not gate.
     - Supply-noise report. Hand check at 20 pF. The grid rule belongs to the supply-noise study only. The toggle bench bisects, because its pass and fail are monotonic in frequency with no inductor in the bench (R13).
     - 9
   * - R8
     - medium
     - Some kit cells' NWell reaches 0.30 um past their side and down to y = 1.595 um, which left less PWell than NW.b1 to a VDDH NWell at the first margin. ThickGateOx 0.27 um inside two facing sides broke TGO.e. signoff's default neighbours reach only 0.24 um, so abutment would have shown neither.
     - The VDDH NWell is 2.10 um, thick NMOS Activ 0.92 um and ThickGateOx 0.43 um from a cell side. ``library.abuts`` adds sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_o21ai_1 and sg13g2_nor2b_1. The template check measures the kit's largest NWell overhang from the kit's GDS.
     - Abutment with the added neighbours passes for us_lsup_x1 and us_lsdn_x1 in ``signoff run signoff/central.toml``. ``make check-template`` measured the kit's overhang (0.300 um) and low edge (1.595 um) from the kit's GDS, and its tests in ``tests/test_check_template.py`` hold a case just past each limit. The first abutment run also failed TGO.e between two shifters mirrored about a VSS rail, so ThickGateOx now keeps 0.43 um from the top and bottom edges too. In rowtest_central (``make rowtest``) the LEF's ``SYMMETRY Y`` keeps every double-height cell in R0 on a row pair with VSS at the bottom, and signoff's routed check passes its DRC and LVS with every transistor's body compared (748 devices match in the last whole run of ``signoff run signoff/central.toml``).
     - 2
   * - R9
     - medium
     - With all nine cells in one configuration, a fault in a late cell would fail the central cells' run, against the required order. Several steps of the plan were many issues long.
     - Two configurations, ``central`` and ``core``, each with its own routed block. CI runs ``core`` only after ``central`` passes. Each step is about one issue of three hours.
     - The order of ``.ci/run``.
     - 1 (central), 13 (core)
   * - R10
     - medium
     - With the 3.3 V side off, a floating input of us_lsdn_x1 drew up to 34 uA per bit from VDD (ff, 125 C), and us_isolo_x1 after it cannot stop that.
     - A bench row bounds the VDD current of us_lsdn_x1 with A swept from 0 to VDD and VDDH off. A miss is listed, and an enable-gated down-shifter is then considered as an added cell.
     - Floating-input row of us_lsdn_x1.
     - 10

Later review (issue 6)
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 20 18

   * - Case
     - Failing case
     - Fix or rule
     - Covered by
     - Status
   * - 1
     - The planned Metal2 VDDH bar (vertical, 0.3 um short of the top and bottom edges) crosses the VDD rail. A block's power-strap via stack could put its Metal2 pad on the bar and join VDD to VDDH. At a VSS rail a pad of rail height leaves only 0.08 um to the bar.
     - The bar lies wholly between the VDD rail and one VSS rail, with Metal2 spacing to a rail-height via pad at both ends. The numbers are keys under ``[vddh_pin]`` in ``template/double_height.toml``.
     - Template check (step 2). In rowtest_central a us_lsup_x1 is placed from the PDN's strap positions so that its VDDH bar lies under a vertical VDD strap on TopMetal1 (step 5).
     - The template is fixed, and ``make check-template`` measures 0.24 um from each bar to a rail-height pad. In rowtest_central the strap's Metal2 via pad lies 0.315 um from the bar (Metal2 spacing is 0.21 um), the flow's hook stops the run if it ever comes closer, and signoff's routed check passes DRC and LVS of the block (748 devices match in the last whole run of ``signoff run signoff/central.toml``). A probe that drew a Metal2 bridge from the bar to that pad in a copy of the GDS made signoff's LVS report VDD and VDDH shorted.
   * - 2
     - ss_skew takes the ss section for both device types, so it weakens the thick PMOS loads too. Contention is worst with slow NMOS against fast PMOS, which is the kit's ``mos_sf`` section of ``cornerMOShv.lib``.
     - The sizing sweep and the contention bench run ss_skew with ``mos_sf`` for the thick devices at VDD = 1.08 V, VDDH = 3.60 V and -40, 25 and 125 C. The limit of 2 is kept.
     - ``benches/skew_probe.sp`` (``doc/skew_probe.md``). Sizing sweep (step 2). Contention bench at ss_skew and sf_skew (step 4).
     - At the starting sizes the lowest pull-down to load current ratio is 0.461 with ``mos_ss`` and 0.405 with ``mos_sf``, both at 25 C. ``mos_sf`` lowers the ratio by 12% at each temperature. The sizing sweep now runs ss_skew with both sections, and for the drawn core ``mos_sf`` is the harder one (2.255 against 2.575, both at 25 C). For loads of 1.3 um and longer ``mos_ss`` is the harder one, so both stay in every run. The contention bench runs both, since the locked ss_skew corner takes ``mos_ss`` and sf_skew takes ``mos_sf`` for every device, and gives the same figures as the sweep at each point (2.575 and 2.255 at 25 C for us_lsup_x1).
   * - 3
     - The routed test blocks would get 1.2 V kit buffers on their 3.3 V ports, as the divider would (R6).
     - Both rowtest flows set ``DONT_BUFFER_PORTS = 1``, put dont_touch on the shifters and their 3.3 V nets, instantiate kit buffers on the 1.2 V ports only, and run the port-domain check. They carry the same 'tool:' row for signoff's port-buffer item.
     - Port-domain check on rowtest_central (step 5) and rowtest_core (step 14).
     - rowtest_central sets ``DONT_BUFFER_PORTS = 1``, holds our cells, the 1.2 V port buffers and the 3.3 V nets dont_touch, and passes the port-domain check in ``.ci/run``. rowtest_core is listed in ``signoff/pending``.

Review after the first landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
     - Step
   * - R11
     - high
     - No toggle row could catch the cross-cut fault, because the clean cell already missed its ratio, and a cut at the opposite load's gate made the cell faster while Y still swung from rail to rail.
     - The cut separates the pull-down's drain from the rest of node x, so that Y sticks, and the fault entry names logic.
     - ``tests/faults/lsup_cross_cut.patch`` moves the drain of the pull-down on A to a net of its own in the netlist and the layout alike, so LVS still matches. In the faults check of ``signoff run signoff/central.toml`` it is caught by logic (us_lsup_x1 at tt: after A rises, Y stays at 0 V where the model says 1), and us_lsupen_x1, which shares the core drawing, is unchanged.
     - 6
   * - R12
     - high
     - The supply-ramp row failed by construction. The model gave X whenever VDD was off, while ngspice held Y at a rail with VDDH up and VDD at 0 V.
     - One written X rule for both sides. A sample is X where a supply that the cell needs is below its minimum, except where the EN clamp defines Y. The models follow the rule, and a model that gives X everywhere counts as mismatching.
     - The ramps bench (``usableshift/benches/ramps.py``) with the rule in ``usableshift/verilog_models.py``. In ``signoff run signoff/central.toml`` it finds no mismatch at any of the five corners, with us_lsupen_x1 among the four cells. ``tests/test_ramps.py`` runs Icarus on a model that gives X everywhere and on one that gives a value where the rule says X, and counts both as mismatching.
     - 4
   * - R13
     - medium
     - A log-spaced frequency grid quantises every ratio to its step, so a row of 0.9 acts as 1.0. A kit rate of 0 makes every row that has only a minimum pass, and kit schematics carry no parasitics.
     - A bisection to 2%. A zero or missing kit rate fails the row. Kit cells come from ``signoff extract`` netlists where the command can extract them.
     - The toggle bench bisects an index over 512 log-spaced frequencies from 1 MHz to 10 GHz, 1.8% apart, in 11 runs, and ``tests/test_toggle.py`` converges a synthetic search to one step. A kit rate of 0 or none makes the bench exit non-zero, so its rows cannot pass (tested). sg13g2_and2_1 and sg13g2_buf_1 come from ``signoff extract``. signoff cannot extract sg13g2_LevelUp and sg13g2_LevelDown, so they run from the kit's sg13g2_io schematics, and the bench says so at every corner.
     - 6
   * - R14
     - high
     - A log grid from 1 MHz needs about 40 runs per search, which at five corners would take about 70 core-minutes.
     - A 2% bisection of about 11 runs in one ngspice process per search, with a coarse time step, and kit references searched once per corner.
     - The bench prints its run count and core-minutes. In the last whole signoff run it made 77 runs a corner, 385 in all, for 3.98 ngspice core-minutes over the five corners (``doc/toggle.md``).
     - 6
   * - R15
     - medium
     - The second method cannot see a swapped edge, because a swap moves the duty cycle as far the other way at the same rate.
     - The comparison also gives the signed duty cycle at one frequency and the polarity of Y.
     - ``make toggle-compare`` (``usableshift/benches/toggle_compare.py``, ``doc/toggle_second_method.md``) searches the redrawn us_lsup_x1 at tt on the Magic and the KLayout-PEX extraction and gives 1596 and 1382 MHz, beside a hand estimate of 1758 MHz from the two delays, all within the stated factor of 1.25. At 798 MHz the duty of Y is 46.5% on the Magic netlist, below 50% because the rise is now the slower edge, and Y follows A. The first drawing gave 205, 172 and 213 MHz and a duty of 54.8% at 103 MHz. The polarity is read from Y's first crossing after each rising input edge, because at the redrawn cell's rate the delay is over a quarter period, and a comparison of levels took such a cell for an inverter. ``tests/test_toggle_compare.py`` shows that swapped edges move the duty below 50% and that an inverted output is told apart.
     - 6

Review after the balanced up-shifters
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
     - Step
   * - R16
     - high
     - The lock gained binding rows for the kit comparison and the floating input long before their benches. A row without its bench fails its spec item, and the plan's own pending keys cover no spec item, so every run of ``central`` until step 10 would end SIGNOFF FAIL.
     - The issue that copies the lock lists each binding row not yet built as ``central:spec:ROW`` in ``signoff/pending``, with the step that builds it, and each later issue removes the rows it builds. Stretch rows gate nothing and take no pending row.
     - The signoff stage of ``.ci/run``, a whole ``signoff run signoff/central.toml``. In the run of ``.ci/run`` on a fresh clone at commit bafa49d its lock check passed for both locked files (``central.limits.toml`` and ``divider.limits.toml``), and the spec check passed 9 of 16 items. The seven that failed are the six kit-comparison rows and lsdn_float, each because its bench is not built yet and each under its own ``central:spec:ROW`` row, so the run ended SIGNOFF OPEN. The two new stretch rows appear only as notes, and the raised toggle stretch row of us_lsup_x1 (3.0) is missed at tt with 2.458.
     - 8, 10
   * - R17
     - medium
     - The floating-input row ran at each corner's own temperature only, so ff was judged at -40 C, although the same cell draws more than twice as much at ff and 125 C.
     - The row sweeps -40, 25 and 125 C at every corner, as the contention row does, with a limit of 60 uA and a stretch row of 10 uA.
     - The locked row lsdn_float carries the three temperatures. Its bench is not built yet and stands in ``signoff/pending`` as ``central:spec:lsdn_float`` and ``plan:bench:lsdn_float``.
     - 10
   * - R18
     - medium
     - Datasheets rebuilt from committed figures stay equal to the committed pages after a redesign, so a page could keep a stale figure while CI passes.
     - CI compares each committed bench figure with the values of the signoff run that it has just made, within a stated tolerance, and fails on a difference.
     - Not built yet. The datasheets and their comparison stand in ``signoff/pending`` as ``plan:views:datasheets``.
     - 8
   * - R19
     - low
     - The floating-input current had no second method, so a bench that read the wrong branch or halved the current would go unnoticed.
     - At ff and 125 C the figure is compared with an operating-point run of the schematic and with sg13g2_LevelDown's current scaled by the ratio of thick NMOS widths.
     - Not built yet. It comes with the bench (``plan:bench:lsdn_float``).
     - 10
   * - R20
     - low
     - The budget table did not match the measured run, and a stale characterisation figure stayed in the plan.
     - The table was redone from the measured run, with the divider's signoff on a line of its own.
     - The stage table that ``.ci/run`` prints at its end. In the run on a fresh clone at commit bafa49d on 8 cores the stages took 5.03 (venv), 8.71 (unit tests, 801 passed and 2 listed expected failures), 10.69 (library), 11.20 (rowtest) and 33.23 (signoff of ``central`` with three faults) core-minutes, 68.88 in all against the plan's 100. These are wall time times 8 cores, so venv and unit tests together (13.74) read above their line of 12. The same two stages pinned to 2 cores in that clone (``taskset -c 0,1 bash .ci/run venv test``) took 75.1 and 66.7 s, 4.73 core-minutes, because the unit tests run on one core. The other stages were not run on 2 cores.
     - all
