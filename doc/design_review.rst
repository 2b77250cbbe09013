Design review
=============

Each finding of the design review of the architecture (one round, R1 to R11), of the
second review of the plan (issue 5, cases 1 to 3), of the second project review (R12 to
R16), of the reading of the whole project in issue 15 (R17 to R19) and of the work on the
decoder in issues 16 (R20), 32 (R33), 36 (R34) and 39 (R35, R36), with the case that fails,
its severity, the fix or the reason for none, and the test or run that covers it. Runs are
named by their command and date; a figure comes from that run.

Severity: *high*, a cell, a view or a study figure can be wrong while every check
passes; *medium*, a step fails loudly or costs more than its budget; *low*, the plan or
its bookkeeping is wrong and no figure is affected.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 6 22 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ABC folds the isolation gate into the datapath, and alder cells leak into the
       kit-only baseline.
     - 8-bit adder behind ``(s ? x1 : x0) & ~gc``: 10 mux2_1 and no and2_1; a stand-in
       alder Liberty gave 16 alder_mux2f0_1 in the baseline.
     - high
     - The baseline's isolation stage is kit cells in a kept module;
       ``abc -dont_use alder_*``; the pass groups words and exits non-zero on an
       unmapped marked word.
     - Open: the study (architecture, section 8) is not built.
   * - R2
     - The kit's ``.spiceinit`` loads its OSDI files through ``$PDK``, which names
       another kit here.
     - Any sg13_lv_nmos deck with the kit's file stops with "Unable to find definition
       of model".
     - medium
     - A ``.spiceinit`` per run folder with absolute OSDI paths under
       ``$PDK_ROOT/ihp-sg13g2`` and ``set num_threads=1``.
     - ``alder/char/spice.py`` writes that ``.spiceinit`` into every run folder and
       points HOME at the folder; ``make lib`` of 2026-12-19 ran every deck that way.
       ``tests/test_char.py`` shows that a missing model file stops the characteriser
       with the cell, arc and corner named.
   * - R3
     - alder_tbuf_2's GC and GCB are free pins to sign-off's logic check.
     - GC = GCB = 1 with A = 0 drives Z low where Liberty says released.
     - high
     - ``legal = "GC ^ GCB"`` for the tbuf, and GC relations in every slice's
       ``legal``, in the sign-off configuration.
     - alder_slice2f0_1's ``legal`` is in ``signoff/alder.toml``; the characteriser
       reads it from there, and ``signoff run`` of 2026-12-19 notes that logic ran with
       it (15 steps agree at each corner). Open: alder_tbuf_2 is not drawn.
   * - R4
     - Under a decoder-consistent ``legal`` sign-off moves only OP0 and OP1 of a slice;
       a slice's storage closes at S0 and S1 falling, not at GC.
     - The select and GC arcs of a slice are never simulated by sign-off; setup to GC
       misses the decoder skew at slow_1p08V_125C.
     - high
     - Slice functions on their own pins; select and GC arcs are the project's own test:
       alder_gcdec_1 driving 8 slices in ngspice against OpenSTA.
     - alder_slice2f0_1's Liberty function is written on its own pins, GC among them
       (issue 16). Its S0, S1 and GC arcs move the decoder's other outputs at the
       decoder's delays in an 8-slice word (row R12), so OpenSTA can time through the
       selects; sign-off notes them as not simulated. The word bench
       (``benches/word.sp``, spec row ``word_gap`` in ``signoff/alder.toml``) runs the
       extracted alder_gcdec_1 into 8 extracted slices on Metal2 and compares the far
       OUT with OpenSTA on the committed Liberty (``python3 -m alder.word``,
       ``tests/test_word.py``); the gaps are in row R12. With the inverter-complement
       decoder of issue 8, S1B fell 115 ps after S1: ``signoff sim signoff/alder.toml
       select_skew --corner typ_1p20V_25C`` of 2026-12-20 (issue 15; bench
       ``benches/select_skew.sp``, extracted slice, edges of 0.0966 ns and 0.0234 pF on
       OUT) gives 191.7 ps from S1 to OUT rising with S1B together and 281.3 ps with S1B
       115 ps late.
   * - R5
     - The routed block's one-of-each instances are deleted as dead logic.
     - ORFS's floorplan removes a mux2_1 whose output is open.
     - medium
     - Every extra instance on ports of its own.
     - ``block/rtl/alder_block.v`` feeds every alder instance from ports. In ``make
       block`` of 2026-12-20 (issue 17) the final database holds 4 alder_mux2f0_1, 4
       alder_mux2f0_2, 2 alder_mux2f1_1, 8 alder_slice2f0_1, 2 alder_slice2f1_1 and 1
       alder_gcdec_1. Whether the block uses
       every drawn cell is sign-off's ``routed`` check, which the project does not
       repeat; ``python3 -m alder.block`` prints the instances by master and fails on
       routing and antenna violations and negative slack (row R17).
   * - R6
     - ``[[rebuilt]]`` cannot pass when the generator writes into the committed
       ``lef/``.
     - Sign-off refuses "committed and built are one file".
     - low
     - The generator writes ``build/lef/``; ``make views`` copies into ``lef/``.
     - ``signoff run signoff/alder.toml`` of 2026-12-19 (issue 3): ``rebuilt`` passes,
       2 LEF and 2 Verilog files equal to the ones just built.
   * - R7
     - ``make lib`` is over its budget and has no per-cell target.
     - A 7 x 7 sweep takes about 75 s on one thread; the library is about 6 CPU hours.
     - medium
     - Per-cell, per-corner fragments, reused while the hash of netlist, bench and grid
       is unchanged.
     - ``make lib`` of 2026-12-20 in issue 14, the four drawn cells at three corners from
       scratch on 5 workers: 7,165 simulations (a DUT copy through one transient),
       2,642 CPU s, 9.3 min in all; 220 CPU s per cell and corner on average, within the
       plan's 400, and 396 CPU s for the largest, alder_mux2f0_2 at slow_1p08V_125C
       (table in the README). The characteriser of issue 8 took 15,972 CPU s for the
       same twelve fragments. The levers were a window per point that grows with the
       load (and doubles where an output has not settled) in place of a fixed 6 ns,
       and a step under truncation-error control up to 200 ps in place of a fixed 5 ps.
       At the same mean the ten cells come to about 6,600 CPU s, about 14 min on 8
       workers, before the hold cells' constraints. A fragment is reused while its
       inputs are unchanged, and a merge refuses a stale one (``tests/test_char.py``).
   * - R8
     - One drive-1 decoder per gating net breaks equal timing.
     - SIN to OUT through decoder and slice, about 0.35 to 0.45 ns, against 0.21 ns for
       mux2_1 S to X plus and2_1.
     - high
     - A SIN-to-OUT budget at 8 slices; one decoder per at most N slices.
     - Not met. In ``signoff run signoff/alder.toml`` of 2026-12-20 (issue 16; word
       bench ``benches/word.sp``, SIN and GC from sg13g2_inv_1, extracted cells on
       Metal2, 0.0234 pF on each OUT) the far OUT takes, in ps, SIN rising / falling and
       GC falling / rising to OUT:

       ==================  ===============  ===============  ===============
       word                typ_1p20V_25C    slow_1p08V_125C  fast_1p32V_m40C
       ==================  ===============  ===============  ===============
       kit, nor4_1         448 / 402        691 / 631        300 / 276
                           270 / 304        420 / 467        183 / 202
       alder 8, nor4_1     397 / 396        621 / 621        265 / 264
                           347 / 476        541 / 751        237 / 319
       alder 8, inv_1      366 / 373        568 / 582        245 / 248
                           364 / 446        567 / 700        250 / 301
       alder 4, nor4_1     403 / 373        625 / 582        269 / 255
                           383 / 458        599 / 721        259 / 307
       alder 4, inv_1      372 / 350        574 / 545        251 / 240
                           397 / 430        619 / 673        269 / 291
       ==================  ===============  ===============  ===============

       The kit word with operands on inv_1 is within 3 ps of its nor4_1 row. With the
       NAND-complement alder_gcdec_1 SIN to OUT is faster than the kit word at every
       corner; GC to OUT is 28 to 61 % slower at 8 slices and 41 to 54 % at 4, where two
       decoders load GC's inverter. No decoder for 4 slices fits the word's 223.2 um2
       (CDL of alder_gcdec_1). Open in the pending row ``review1:R8:word_delay_budget``.
   * - R9
     - The power study drops N1's charge, which the operand driver supplies through the
       transmission gate.
     - About 3 fJ per selected edge per bit missing from the alder side.
     - high
     - OP0 and OP1 capacitance is charge over swing in the selected state, rise and fall
       apart.
     - The characteriser takes each input's largest charge over swing over its legal
       moves, rise and fall apart, which for OP0 and OP1 is the selected state.
       ``signoff run signoff/alder.toml --only arcs`` of 2026-12-20 (issue 15) finds
       alder_slice2f0_1's OP0 at 1.83 to 5.94 fF over states at typ_1p20V_25C, and the
       Liberty's 5.941 fF (``make lib`` of issue 14) at the top. The hand sum
       in *Characteriser cross-checks*, section 2, and ``tests/test_crosschecks.py``
       hold it to a factor of 1.5.
   * - R10
     - The CI budget did not follow from the plan's own rows.
     - 3 + 5 + 20 min on 8 cores is about 84 min on 2 cores.
     - low
     - CI within 60 min on 2 cores (the specification's limit), each step's time
       printed.
     - ``.ci/run`` prints each step's wall time. Its clean-clone run of 2026-12-20 at
       2cade0f (issue 14; two cores, empty HOME, CI=true) passed in 918 s; the README's
       section *CI budget* gives each step and projects ten cells to about 35 min.
   * - R11
     - The transistor counts left out the GCB inverter.
     - Decoder 16, not 14; mux2h 28, not 26.
     - low
     - Counts corrected.
     - ``tests/test_netlist.py::test_device_count`` (9 devices in alder_slice2f0_1, 23
       in alder_mux2f0_1, INV2's parallel halves counted once); sign-off's lvs matches
       both cells.

Second review
-------------

The cases were read from the plan; the reviewer simulated nothing. Each was run here as
far as the parts built so far allow.

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 6 22 25

   * - case
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Select and GC arcs characterised with ideal operand sources leave out the charge
       that OP0's or OP1's driver puts on N1 through the transmission gate, so the
       study's slack rows can pass falsely.
     - The case holds. ``signoff sim signoff/alder.toml select_driver`` of 2026-12-19
       (bench ``benches/select_driver.sp``, extracted alder_slice2f0_1, 5 fF on OUT):
       S1 to OUT takes 122 ps rising and 109 ps falling with OP1 ideal at
       typ_1p20V_25C; held by the kit's sg13g2_inv_1 it takes 15 ps and 11 ps longer
       (9 and 8 ps at fast_1p32V_m40C, 26 and 20 ps at slow_1p08V_125C); held through
       5 kOhm, 37 ps and 46 ps longer.
     - high
     - A rule of the characteriser's plan: select and GC arcs of the slices and
       own-decoder cells are swept with OP0 and OP1 held by the weakest kit driver that
       the datasheet allows, and the word bench of alder_gcdec_1 with 8 slices uses the
       same drivers.
     - Built for the slices. The weakest drivers are sg13g2_nor4_1 for an operand at 1
       and sg13g2_nand4_1 for an operand at 0: 11.8 and 7.9 kOhm, the steepest
       cell_rise and cell_fall slopes of the kit's drive-1 cells in its typical
       Liberty (sg13g2_inv_1: 2.8 and 2.3 kOhm). ``make lib`` of 2026-12-20 sweeps
       alder_slice2f0_1's S0 and S1 arcs with OP0 and OP1 held by them on their own
       supply (``alder/char/cells.py``, ``tests/test_char.py``), and the word bench
       holds every slice's operands by the same cells. Open: the own-decoder cells
       (alder_mux2f0_1, alder_mux2f0_2, alder_mux2f1_1) keep ideal operand sources,
       since sign-off's arcs check re-simulates their SIN and GC arcs with ideal
       sources. The 15 ps above is the slice's S1 arc and does not size their miss:
       with kit cells holding OP0 and OP1, their SIN arcs and their arcs of GC falling
       are optimistic and fail the specification's 5 % or 2 ps at every corner, the
       more so the weaker the driver. Pending row ``review2:case1:own_decoder_arcs``.
   * - 2
     - alder_tbuf_2 has no arcs from GCB, which switches its pull-down.
     - GC falls and the decoder's GCB rises one loaded inverter later: STA reports Z
       valid too early by that delay, and on disable the pull-down fights the next bus
       driver.
     - high
     - A rule of the tbuf's plan: three_state_enable and three_state_disable arcs from
       GCB as well as GC, each characterised with the other enable pin already switched;
       one decoder-plus-tbuf path in ngspice against OpenSTA.
     - Not built yet: alder_tbuf_2 is not drawn. Listed as
       ``review2:case2:tbuf_gcb_arcs``.
   * - 3
     - A LEF without antenna data hides the cells' gates from the router's antenna
       check.
     - A long Metal2 net to alder_slice2f0_1's GC, whose only gate is the minimum-size
       MN1, is not reported and no diode or layer jump is added.
     - high
     - ``alder/draw/lef.py`` writes ANTENNAGATEAREA and ANTENNADIFFAREA for every pin from
       the drawn devices.
     - Fixed for the LEF. ``tests/test_lef.py`` and ``tests/test_lef_cells.py`` check
       the areas against hand sums and the CDL. ``tests/test_antenna.py`` runs
       OpenROAD's ``check_antennas`` on ``tests/cases/antenna/``: an 80 um Metal2 run to
       GC is reported on that pin (cumulative ratio 824 against the kit's 200), the same
       run with a Metal3 jump 2 um before the pin is clean, and with the antenna lines
       taken out of the LEF the long run is not reported. ``make block`` of 2026-12-20
       runs ``check_antennas`` on the routed block's final database: 0 nets in
       violation.


Review at the second project review
-----------------------------------

The reviewer read the requirements, the plan and the diff of that review's changes; each
finding was checked against the plan and the measured figures before the plan was
changed.

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 6 22 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - With NAND-made complements a select and its complement are still one gate stage
       apart, while the slices' Liberty moves them together, so OpenSTA can stay
       optimistic.
     - GC rises: S0 falls one stage later and S0B rises two stages later (GCB, then the
       NAND); TG0's PMOS holds N1 at the operand's 1 while MN1 pulls it down.
     - high
     - The word's gap row (at most 10 %) holds the slices' select and GC arcs to the
       decoder as it drives them; where it is missed, those arcs are characterised with
       the complements offset by the decoder's measured delay.
     - Issue 16. alder_gcdec_1 makes S0B and S1B with NAND2s, at most two stages from
       SIN and GC, and the slice's function is written with GC, so its Liberty has GC
       arcs through MN1. With the partners moving together, OpenSTA's worst path ran
       through the decoder's S1 and the slice's S1 table, and SIN to OUT rising and GC
       to OUT falling were 28.5 % and 25.9 % slow at typ_1p20V_25C (``signoff run`` at
       83b2704). Offsetting the partners by the decoder's Liberty delays (a122a85, taken
       out in 5bd8cc0) made it 49.85 %, for two reasons. The decoder's Liberty loads
       every output alike, GCB too, which a force-0 word leaves open (row R20). And one
       select table served moves with opposite leads: SIN moves S1B a stage before S1,
       GC moves S1 a stage before S1B. The characteriser now measures the decoder's
       delays in ngspice on the word's select loads with GCB open
       (``alder/char/offsets.py``), gives each move that GC makes to the GC arc alone,
       and leaves the select arcs the moves that SIN makes. A word is timed with the
       decoder's GC arcs to the selects disabled, since the GC arc already carries the
       selects' lag (README, *Cells drawn so far*; ``alder/word.py``,
       ``block/constraint.sdc``). A force-1 word (issue 17) gives its moves from GC to
       the slice's GCB arc in the same way. ``signoff sim signoff/alder.toml word`` of
       2026-12-20 at each corner, on the Liberty of ``make lib`` of issue 17, gives the
       gaps below, all within the bound of 10 %:

       ===============  ===========================  ===========================
       corner           force-0 word                 force-1 word
       ===============  ===========================  ===========================
       typ_1p20V_25C    7.11 % (SIN to OUT rising)   8.12 % (SIN to OUT rising)
       slow_1p08V_125C  7.61 % (SIN to OUT rising)   7.73 % (SIN to OUT rising)
       fast_1p32V_m40C  9.18 % (GC to OUT rising)    6.21 % (SIN to OUT rising)
       ===============  ===========================  ===========================

       ``tests/test_char.py`` holds the move rule and the decoder run,
       ``tests/test_word.py`` the disabled arcs; *Characteriser cross-checks*, section 6,
       holds the decoder's delays in the word to the word bench.
   * - R13
     - SIN changing while GC rises makes S1B (or S0B) dip below VDD, which inverted
       complements could not do.
     - Hold word, 0 stored, OP1 = 1: GC rises at 0 and SIN at 20 ps; S1B = NAND(SIN,
       GCB) falls until GCB falls 60 to 110 ps later, and TG1's PMOS drives 1 into N1.
     - high
     - The decoder's Liberty carries SIN's setup and hold to GC rising, the hold cells'
       latch groups carry them too, the study's SDC applies them, and a bench moves SIN
       a set time after GC.
     - Issue 16. alder_gcdec_1's Liberty carries SIN's setup and hold to GC rising
       (``alder/char/constraint.py``, ``tests/test_constraint.py``; README, section
       *Cells drawn so far*). In ``signoff sim signoff/alder.toml sin_after_gc --corner
       typ_1p20V_25C`` of 2026-12-21 (bench ``benches/sin_after_gc.sp``, the decoder of
       issue 32), behind a GC edge of 0.0186 ns OUT stays within 0.004 % of VDD of VSS
       for SIN at any time from 0 ps after GC; behind a GC edge of 1.263 ns, SIN rising
       at 0 ps takes the far OUT to 80.1 % of VDD and at 50 ps leaves it within 0.004 %. The own-decoder cells
       keep inverted complements, which GC holds, and carry no such constraint. Open:
       the hold cells' latch groups and the study's SDC.
   * - R14
     - CI at ten cells overruns the specification's 60 minutes if ``make libcheck``
       re-runs a 3 x 3 corner of every table.
     - 1,300 CPU s per cell and corner x 9/49 x 30 is 7,160 CPU s, 60 min on 2 cores,
       before sign-off's own growth.
     - medium
     - ``make libcheck`` re-runs one point of every table: the middle slew and load, at
       the side state that the committed table records as slowest there. The make and
       block budgets are stated for 2 cores.
     - Issue 14. In the clean-clone ``.ci/run`` of 2026-12-20 at 2cade0f on two cores,
       ``make libcheck`` took 105 s for the four drawn cells (85 runs at three corners,
       with extraction), within the 3 min that this review set for them; the README's
       section *CI budget* projects about 305 s for ten cells and 35 min for the whole
       run. A clean clone has no fragments, so the committed Liberty records the slowest
       side state of each delay and slew table at the middle point
       (``alder_slowest_cell_rise`` and its siblings).
   * - R15
     - A ``make libcheck`` that compares Liberty within 1 % or 0.5 ps judges what
       sign-off's ``rebuilt`` judges.
     - ``signoff help project``: ``rebuilt`` compares Liberty figures within 1 % or
       0.5 ps.
     - low
     - ``make libcheck`` only simulates: it writes ``build/lib/alder_CORNER.lib``, the
       committed Liberty with the sampled points fresh, and a ``[[rebuilt]]`` entry
       pairs ``lib/`` with ``build/lib/``.
     - Issue 14. ``alder/char/libcheck.py`` writes the file and compares nothing;
       ``tests/test_libcheck.py`` shows that exactly the sampled values are replaced,
       that a committed value at a sampled point comes out as the fresh one, and that a
       missing arc or a garbled table stops it. In the clean-clone ``.ci/run`` of
       2026-12-20 at 2cade0f, sign-off's ``rebuilt`` passed 11 of 11 items, the three
       Liberty files among them; on the layouts of that commit the fresh values equal
       the committed ones to the last digit.
   * - R16
     - The delay budget drove SIN and GC with ideal ramps, though the kit word and the
       alder word load them differently.
     - Kit word: GC drives one inv_1 (2.87 fF), about 47 ps behind an inv_1; alder word:
       GC drives the decoder's inputs (14 to 27 fF), 100 to 145 ps behind an inv_1.
     - medium
     - SIN and GC are driven by sg13g2_inv_1 in both words.
     - Issue 16. ``benches/word.sp`` drives SIN and GC of every word, alder and kit,
       from its own sg13g2_inv_1, and measures from the inverters' common input ramps;
       ``python3 -m alder.word`` gives OpenSTA the same drivers. The figures are in row
       R8.

Reading of the whole project (issue 15)
---------------------------------------

The project was read as a new user would take it up; each finding names the case that
showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 6 22 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - ``make block`` printed the router's and the antenna check's violations and the
       worst slack, and passed whatever they were. Sign-off's ``routed`` check runs only
       the kit's DRC and LVS on the block, and no antenna rules for a cell library.
     - A detailed-route log with 42 violations, 7 nets in antenna violation and a worst
       setup slack of -0.9 ns: ``make block`` exited 0.
     - high
     - ``python3 -m alder.block`` fails on one routing violation, one antenna net, setup
       or hold slack below 0, and on a figure that it cannot find or read. Its own check
       that every drawn cell is in the final database is gone: that is sign-off's
       ``routed`` check.
     - ``tests/test_block.py``: the case above, each failure alone just past its limit
       (1 violation, 1 net, -0.001 ns setup and hold), 0 ns passing, a missing or
       non-numeric slack and a garbled metrics file. ``make block`` of 2026-12-20
       (issue 15): 0 violations, 0 antenna nets, 1.263 ns setup and 0.397 ns hold slack.

   * - R18
     - The only test that ran ngspice through the characteriser checked two strings of
       its output.
     - A characteriser that wrote its delays in ps where ns belong, wrote zeros, or
       swapped the rising and falling edge passed every test.
     - high
     - The test inverter t_inv (sg13g2_inv_1's devices) is characterised at one point,
       0.0186 ns and 0.18 pF at typ_1p20V_25C, and each delay is held within a factor
       of 1.5 of 0.69·(3/4)·VDD/I_dsat·C, the edge of the weaker device the slower.
     - ``tests/test_char.py::test_inverter_delay_in_ngspice_matches_its_drive``, with
       the saturation currents from the deck in *Characteriser cross-checks*, section 5:
       cell_fall 0.4140 ns at 1.07 of the estimate, cell_rise 0.5171 ns at 1.10. A copy
       of the characteriser with its delays in ps, with zeros, or with its edges swapped
       failed the test (tried once each, not committed).
   * - R19
     - The decoder's own S0 capacitance in the S0 rise cross-check was what let it pass,
       and its wiring term matched no capacitor of the extracted netlist.
     - Without the 7.55 fF own term the Liberty's S0 rise is 1.55 times the RC
       estimate, against a bound of 1.5; the term equalled OP0's hand sum to three
       digits, and its 1.955 fF of wiring (0.328 fF to GC, 0.288 fF to S0B) was not in
       the netlist.
     - high
     - The term is re-made from the model values and the netlist of ``signoff extract
       signoff/alder.toml alder_gcdec_1`` of 2026-12-20: wiring 1.896 fF, of which
       0.563 fF to GC and 0.081 fF to S0B, each capacitor listed with the command that
       adds them; the own term is 7.52 fF.
     - Issue 16 replaced the check: *Characteriser cross-checks*, section 4, holds the
       load slopes of the decoder's S0 rise and S1B fall to their series stacks, which
       leave out the decoder's own capacitance and need no such term
       (``tests/test_crosschecks.py::test_decoder_s0_rise_slope_matches_its_series_pullup``
       and the two tests after it). No second simulation of the term was made.

Found in issue 16
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 6 22 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - The decoder's Liberty loads every output alike, GCB too, so its GC to S0B and S1B
       tables hold GCB's load, which a force-0 word leaves open.
     - alder_gcdec_1 at typ_1p20V_25C, GC falling, S1B at 0.018 pF: 283 ps from the
       Liberty against 148 ps in the word bench (issue 16); the slice's offsets read
       from the Liberty made the word's gap 49.85 %.
     - high
     - The slice's partner offsets come from an ngspice run of the extracted decoder
       with each select on the word's load and GCB open. The Liberty keeps sign-off's
       convention, every output on the table's load; a word's timing does not use its
       GC to select arcs (row R12).
     - ``make lib`` of 2026-12-20 (issue 16); *Characteriser cross-checks*, section 6:
       the run's delays from GC and SIN to S1 and S1B are within 1.38 of the word
       bench's, in the same order
       (``tests/test_crosschecks.py::test_decoder_delay_in_the_word_matches_the_word_bench``).

Found in issue 32
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 6 22 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - A load on GCB slowed S0B and S1B, unseen by force-0 slices' Liberty.
     - Block's word: OpenSTA 6.3 to 14.0 % fast (word bench, 2026-12-21).
     - high
     - GCB has its own inverter; the NAND2s take GCBI.
     - Rows word_gcb_block and word_gcb_max.

Found in issue 36
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 6 22 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R34
     - Slice arcs hold one word's decoder offsets and weakest holders.
     - OpenSTA up to 15.9 % fast (bench word_context, 2026-12-21).
     - high
     - Select arcs take the word that their slew names. Gating arcs: open.
     - Rows word_drivers, word_mixed, word_one.

Found in issue 39
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 6 22 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R35
     - Select arcs kept the 10-slice word's offsets in wider words.
     - 32 slices: OpenSTA 7.4 to 11.9 % fast (bench word_context, 2026-12-22).
     - high
     - Decoder runs go up to the widest word that 0.3 pF admits.
     - Row word_wide; tests/test_char.py.
   * - R36
     - Pins 0.09 um from a side; a router via met a later decap.
     - Block: M1.b, 0.145 um, beside sg13g2_decap_4 (make block, 2026-12-22).
     - medium
     - Port Metal1 0.195 um off the sides; slices re-ordered, alder_slice2f0_1 12 sites.
     - tests/test_route.py, test_tech.py; routed check.
