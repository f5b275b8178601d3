Design review
=============

The design of voles_hv was reviewed before it was built. Each finding below names the case that
failed, the fix that the design took, and the test or run that covers it now. A part that is not
built yet names the test that will cover it and has a row in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - R1
     - A one-site tap could not end a row. With ThickGateOx and NWell stopping at the side edges, a
       0.26 um tie in a 0.48 um cell lies less than 0.27 um from the edge, so TGO.a and NW.e1.dig
       fail at every row end, in every cell's drc item (placed between taps) and in a routed block.
     - blocker
     - ThickGateOx and NWell reach 0.30 um and 0.31 um beyond all four edges of every row cell
       (template ``well``). hv_tap_1 stays one site wide and serves as end cap and filler.
     - signoff drc on every cell and abutment of every pair; signoff routed on the interlock block,
       whose rows end in hv_tap_1.
   * - R2
     - ``tapcell -distance`` is a checkerboard pitch: a 60 um core with 36 got taps only at 36 um and
       none in odd rows, so diffusion lay over 20 um from a tie (LU.b). The kit's main deck runs LU.b
       only as a test that each NMOS diffusion touches the grown ties, and LU.a only in its maximal
       deck (B4 below).
     - blocker
     - hv_tap_1 as the end cap of every row and ``tapcell -distance 18`` (template ``tap``), and an
       own check of the worst diffusion-to-tie distance on the routed GDS.
     - block/latchup.py on the routed block in every ``make block``; tests/test_latchup.py;
       tests/test_block.py (every row ends in taps and holds one of tapcell's own, and the taps alone,
       with the fill stripped of its ties, keep every diffusion within 20 um).
   * - R3
     - The aoi21 swap fault, rebuilt by ``make``, stopped at ``signoff extract``, which refuses a
       layout that does not match its schematic, so the fault crashed instead of being caught.
     - blocker
     - The fault patches the committed macro and its build is ``make build/gds/hv_aoi21_1.gds``, which
       draws the GDS alone.
     - signoff faults: ``aoi21_swap`` is caught by lvs on hv_aoi21_1.
   * - R4
     - A 4.20 um row left the p strip 1.73 um, under the 2 x 1.06 um of a two-high PMOS stack at
       drive 1, so hv_aoi21_1, hv_nor2_1 and hv_oai21_1 had to fold; folding the PMOS alone, or both
       with B1 at 2 x 0.25 um, breaks the column plan or the 0.30 um finger minimum.
     - major
     - A 4.62 um row with a 2.15 um p strip. Folding, with NMOS and PMOS of a column folded alike and
       no finger under 0.30 um, comes with hv_inv_4; until then effort.py refuses a device wider than
       its strip.
     - tests/test_breaks.py on every cell, tests/test_effort.py (a device too wide for its strip is
       refused); the row-height study waits for the loop (``project:study:row_height``).
   * - R5
     - Ties in the trail search were broken on names over the orders of series children, so the
       loop's reversed-chain candidate drew the same GDS; in the first review's 11-stage hv_nand2_1
       ring, B at the output ran at 597 MHz against 510 MHz at the rail, so the order matters.
     - major
     - Series order is an input, recorded per cell in ``cells/library.yaml`` as ``stack``; the search
       permutes only the gate order and the direction of each strip, and the CDL is written from the
       ordered network.
     - tests/test_stack_order.py checks every chain of every CDL against the recorded order, with a
       NAND2 and an AOI21 chain given in both orders; tests/test_euler.py.
   * - R6
     - ``make`` wrote views in place, so rebuilt compared each file with itself and a stale committed
       LEF passed; the loop could resize a cell after characterisation.
     - major
     - ``make`` writes under ``build/views/`` only; ``make views`` copies over the committed tree. The
       loop writes only its CSV.
     - signoff rebuilt on every view, and the fault ``stale_template``: a template change rebuilt
       without ``make views`` is caught by rebuilt. The loop part waits for the loop.
   * - R7
     - The switch-level evaluator returned Z for the tie cell, whose gate nodes are held only by
       diode-connected transistors.
     - major
     - A net held only by its own devices is tried at 0 and at 1 and its one self-consistent value is
       kept; both consistent gives X.
     - tests/test_switch.py and tests/test_agreement.py on hv_tie_1 (L_HI = 1, L_LO = 0); the
       flip-flop's sequences wait for hv_dfrbp_1 (``project:cell:hv_dfrbp_1``).
   * - R8
     - 7 by 7 constraint tables with 10-step bisections need about 2,900 flip-flop transients, 15 to
       44 min a corner, past the 60 min of CI.
     - major
     - 3 by 3 constraint tables, 6-step bisections seeded from the neighbouring point, and a timed run
       recorded.
     - doc/characterisation.md records a timed run of both corners of the combinational cells, and
       the CI time. The flip-flop's constraint tables are not built yet
       (``project:check:constraint_slowdown``, ``project:cell:hv_dfrbp_1``).
   * - R9
     - The toggle-rate rows bound nothing (2,419 MHz against 400 MHz), and a flip-flop fed a toggling
       D swung rail to rail while capturing the wrong value.
     - minor
     - Minima near two thirds of a drive-1 cell's rate, and the flip-flop's D driven from Q_N; both
       are in the locked specification.
     - signoff spec rows ``*_toggle_*`` of hv_inv_1, hv_nand2_1 and hv_aoi21_1 at both corners, from
       the benches in benches/datasheet/, with tests/test_benches.py (a separate transient swings at
       0.97 times the bench's rate and not at 1.03 times). The flip-flop's rows wait for its bench
       (``voles:spec:hv_dfrbp_1_toggle_*``).
   * - R10
     - An 11-stage ring of hv_buf_2 never oscillates, and hv_xor2_1 with its other input at 0 is a
       buffer, so the loop had no figure for them.
     - minor
     - A non-inverting ring closes with one hv_inv_1 whose delay is subtracted; the XOR's other input
       is held at 1.
     - not built: tests/test_loop.py comes with the loop (``project:fault:loop_keeps_slowest``).
   * - R11
     - hv_tap_1 had no stated bench, though a cell with no logic gets one in place of logic and arcs.
     - minor
     - A tap bench with a binding row in signoff/voles.toml.
     - benches/tap/hv_tap_1.sp stands in for logic and arcs on the tap's ``[[cell]]`` entry, with the
       binding row ``hv_tap_1_rail_current`` (at most 0.1 pA at both corners) in signoff/voles.toml;
       tests/test_benches.py shows that a 1 Mohm path between the rails fails it.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each held for the plan. Only S3
could be shown by a simulation before its part exists, and was.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - case
     - finding
     - severity
     - fix
     - covered by
   * - S1
     - Setup, hold and recovery are found by bisection with no stated pass, so the bisection ends at
       the last capture before metastability, where CLK-to-Q is far longer than its table value. A
       path whose data arrives at the Liberty setup time shows zero slack and launches late.
     - major
     - A constraint passes only where Q and Q_N capture the right value within 10% of their
       settled-data CLK-to-Q; the bisection uses that pass, with a case just past it among its tests.
     - not built: comes with flip-flop characterisation (``project:check:constraint_slowdown``).
   * - S2
     - The LEF carried no antenna data, so a router saw no gate area on a pin (0.65 um2 at hv_inv_1's
       A allows about 130 um2 of metal at a ratio of 200) and repaired nothing.
     - major
     - voles/lef.py writes ANTENNAGATEAREA on every input and ANTENNADIFFAREA on every output from
       the built GDS. An hv antenna diode cell and a routed test with a deliberately long net are
       still to come.
     - tests/test_lef.py (hv_inv_1 against a hand calculation, every cell against its schematic's
       W x L), and the fault ``no_antenna``, a LEF writer without gate areas, which that test
       catches; signoff lef compares the gate area with the schematic. The diode cell and the repair
       test are open (``project:cell:hv_antenna_1``, ``project:check:antenna_repair``).
   * - S3
     - The loop's figure, ring frequency over area, rewards widening devices up to the strip at no
       cost in area, so a "drive 1" cell can end with nearly twice the input capacitance and energy,
       and hv_inv_4 would be only about twice its drive. benches/ring/inv_widening.sp (11 intrinsic
       inverters, 1 fF of wire a stage, typical corner) ran at 769 MHz at 0.50/1.06 um, 817 MHz at
       1.5 times and 844 MHz at twice those widths, all in the same three sites.
     - major
     - The loop rejects a candidate whose input capacitance on any pin exceeds that of the
       logical-effort start by a stated margin, and loads each ring stage with the cell's stated load.
     - not built: comes with the loop (``project:check:loop_input_capacitance``).

Review of the row details
-------------------------

The tap, the side margins, the generated wiring, the LEF antenna data and the tie were put to a
review before they were relied on. It worked from the plan and a description of these details, drew
probes and ran the kit's KLayout deck on them, and ran ngspice on hv_tie_1 at the typical, slow and
fast corners; it ran no LVS, extraction or signoff, and did not read the generator. The probe tap
passed the deck in every arrangement tried (rows of taps only, taps beside cells in every flip, taps
at the same and at offset places in the rows above and below, row ends). hv_tie_1 held its outputs at
the rails at every corner, with at most 2 nA from VDD.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - D1
     - With a 0.155 um P+ margin a logic cell is legal only where another cell's pSD meets its side: a
       bare side fails pSD.c (0.155 against 0.18), and two cells with no tap fail LU.a and LU.b.
       Contrary to the plan, the kit's main deck does run LU.b.
     - major
     - Every row ends in hv_tap_1, as the template and the README state; no side is bare.
     - signoff drc, which places every cell between taps, and abutment, whose rows end in taps; signoff
       routed and tests/test_block.py on the interlock block's row ends.
   * - D2
     - P+ that starts at 2.62 with a 0.155 um margin lies 0.179 um, in the Euclidean metric, from the
       corner of the tap's pSD opening at (0, 2.53). The kit's deck measures pSD.c by projection and
       passes it.
     - minor
     - The threshold is 2.63 in the template. No cell of the first release lies near it.
     - the template's ``margins``; signoff drc on every cell.
   * - D3
     - An input pad widened symmetrically to 0.32 um beside a riser at a contacted gap lies 0.175 um
       from it (M1.b); taking the nearest track can bring the Via1's metal within 0.075 um.
     - minor
     - The pin search in voles/layout.py keeps every pad and riser between the strips M1.b apart and
       chooses the track and the side of widening; hand macros state their side.
     - signoff drc on every cell.
   * - D4
     - In a contacted gap between devices of unequal width (hv_aoi21_1, A2 at 1.00 um and B1 at
       0.50 um) a second contact in the wider part fails Cnt.c, and moving the step for it fails Gat.d.
     - minor
     - Contacts of such a gap stay within the narrower device; the wider device's diffusion reaches
       Act.c beyond its gate, where the step lies.
     - signoff drc on hv_aoi21_1.
   * - D5
     - "Non-rail contacts keep 0.18 from the rails" was ambiguous; read for the contact, its Metal1
       end cap comes 0.13 um from the rail.
     - minor
     - Metal1 keeps M1.b from the rails: a non-rail contact lies at or above 0.45 um and at or below
       4.17 um.
     - signoff drc on every cell.
   * - D6
     - With the GDS drawn from the committed macro, ``make views`` installed a new macro with a LEF
       abstracted from the old one, and rebuilt failed until a second round.
     - minor
     - ``make views`` installs the CDL, macros and Verilog, draws the GDS again from them, and then
       installs the LEF.
     - signoff rebuilt in CI.
   * - D7
     - The kit's tech LEF gives Metal2 an offset of 0, so its tracks lie on the cell edges and no pin's
       Via1 sits on one; the template assumes tracks at 0.24 + 0.48 k.
     - minor
     - The block flow makes its own Metal2 tracks with an offset of 0.24 um, as the template states.
     - not built: the block's flow (``voles:routed``).

Review of the characterisation
------------------------------

The characteriser, the build order of the Liberty and Verilog views and the datasheet benches were put
to one reviewer with the plan, the issue and a description of the change. The reviewer read the code,
ran the slow-corner deck again with other step limits, ran the cells alone against the shared deck, and
built a copy of the project with one more cell. Every finding below was fixed or is listed as open.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - C1
     - ngspice's own step control, with no step limit, took 200 ps steps at the 2.4 ns input slew. At the
       slow corner hv_inv_1's rise_transition at 2.4 ns and 1 fF read 0.368 ns against 0.285 ns at a
       10 ps limit, its cell_fall 0.112 ns against 0.128 ns, and hv_nand2_1's B cell_fall changed sign.
       signoff's arcs check samples other points and passed.
     - major
     - Every transient runs with a 10 ps step limit, which the reviewer found within 0.1% of 1 ps and
       0.5 ps runs.
     - tests/test_tables.py (hv_inv_1 at 2.4 ns and 1 fF against a transient at a 1 ps limit);
       tests/test_characterize.py (every transient of the deck carries the limit).
   * - C2
     - A new cell could not be built: extraction depended on every view, the Verilog view reads the
       committed typical Liberty, and the new cell has none, so ``make``, ``make lib`` and ``make views``
       all stopped at the Verilog.
     - blocker
     - Extraction depends on the GDS only, ``make views`` installs the Liberty before it writes the
       Verilog, and the Verilog step names a cell that the Liberty lacks and says to run ``make views``.
     - tests/test_make.py (the commands that ``make lib`` and ``make views`` plan).
   * - C3
     - A hand cell with inputs (hv_dfrbp_1) or a non-unate input (hv_xor2_1) stopped the whole run, and the
       bisections of the flip-flop need timing parameters of their own for each instance.
     - major
     - Non-unate inputs are characterised, each side state with its own sense, and written as
       non_unate. A hand cell with inputs still stops the run with its name; its characterisation and
       the bisections come with the flip-flop.
     - tests/test_characterize.py (senses of A, !A and A^B); the flip-flop part is open
       (``project:cell:hv_dfrbp_1``, ``project:check:constraint_slowdown``).
   * - C4
     - Inputs carried no internal power of their own. At the slow corner, 75 ps and 10 fF, hv_nand2_1's A
       with B low draws a net 0.48 fJ a cycle from VDD with its output held, and the flip-flop's clock
       energy while Q holds would be missing the same way.
     - minor
     - Every side state in which an input leaves the output where it is gets an instance, and the input
       pin an internal_power group with that state as its ``when`` (rise and fall energy against the
       input transition, at 10 fF).
     - tests/test_liberty.py (a Liberty without one such group fails); tests/test_characterize.py;
       tests/test_tables.py (each edge against five settled cycles of a separate transient).
       signoff's arcs check starts each edge of hv_aoi21_1's B1 with A1 and A2 high from the operating
       point, where the node above B1's PMOS sits at VDD, and disagrees by about 10 fJ; that item is a
       ``tool:`` row of signoff/pending.
   * - C5
     - At the slow corner the output transitions at 0.16 pF were 2.47 to 2.50 ns with a 2.4 ns input,
       so a load within max_capacitance broke max_transition at the next input.
     - minor
     - max_capacitance of each output and corner is the least load at which any of its transitions
       reaches max_transition, read linearly between load points. A load grid that scales with the drive
       comes with hv_inv_4.
     - tests/test_characterize.py (a case just past the limit and just inside it, arcs in both orders);
       the load grid of larger drives is open (``project:cell:hv_inv_4``).
   * - C6
     - The energy test compared only the mean of the two edges, so exchanging rise_power and fall_power,
       or taking the load's C VDD^2 off the falling edge, passed.
     - minor
     - Each edge is compared with its own window of a separate transient.
     - tests/test_tables.py.
   * - C7
     - The tap's extracted netlist holds only capacitors, so its rail current is exactly zero and the
       bench catches only a short between the rails. hv_tie_1's slow-corner leakage is written as
       -9.85e-5 pW, a numerical zero.
     - minor
     - No change to the bench, whose reach the README states. The tie's leakage is kept as measured, not
       clamped, and doc/characterisation.md says that its sign is noise.
     - signoff spec row ``hv_tap_1_rail_current``; tests/test_benches.py (a 1 Mohm path fails it).
   * - C8
     - The Verilog delays were written to 0.1 ps under a 1 ps precision, so a simulator rounded them.
     - minor
     - The models use ```timescale 1ns/100fs``.
     - tests/test_verilog.py (a vvp run shows each edge at its written delay).
   * - C9
     - A transient that fails fails every measure of its point, and the error named the first instance,
       not the point.
     - minor
     - The deck prints a marker before every transient, and an ngspice error names the point in which it
       came.
     - tests/test_characterize.py.

Review of the block
-------------------

The interlock block (four channels of inv, nand2, aoi21 and tie cells, in place of the dead-time
generator, which needs the flip-flop) and its flow, streaming, latch-up check and timing were put to one
reviewer who had the plan, the change and the work order. The reviewer ran Yosys, OpenROAD, KLayout
(the kit's main and maximal decks), OpenRCX and OpenSTA on a copy of the planned block, and read
signoff's routed check. Each finding was then checked against the built block.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - B1
     - ``abc -liberty`` with Yosys's default script crashes in ``&nf`` on a library with no buffer
       ("ABC failed with status B"), so synthesis stops.
     - blocker
     - block/synth.tcl runs abc with a script that ends in the older ``map`` until hv_buf_2 exists.
     - ``make block`` in CI; tests/test_block.py (every row cell is in the netlist).
   * - B2
     - Without the Liberty read first, the RTL's instance of hv_aoi21_1 is an unknown module, and abc never
       picks hv_aoi21_1 for this logic.
     - major
     - ``read_liberty -lib`` comes first. Each channel's permit is one hv_aoi21_1 whose output drives
       both gate commands, so no pass can remove it.
     - tests/test_block.py (every row cell is in the netlist); signoff routed (uses every row cell).
   * - B3
     - Constraints with an input delay and no output delay leave every path unconstrained, and OpenSTA
       prints "No paths found".
     - major
     - block/interlock.sdc sets both delays on a virtual clock.
     - tests/test_timing.py (a report with no path fails, and the worst path is summed by hand from the
       Liberty within 2%).
   * - B4
     - The plan said that the kit's decks do not run LU.a and LU.b. The main deck runs LU.b, but flags
       only an NMOS diffusion that does not touch the ties grown by 20 um. LU.a is in the maximal deck,
       which grows the ties inside the NWell.
     - minor
     - The documents say so. block/latchup.py stays for its worst-distance figure and its test of every
       portion of a diffusion. Its distance is a straight line, not a path inside the well; the two differ
       only where a well has a notch, which the rows of this library do not draw.
     - tests/test_latchup.py; the README's section on the block.
   * - B5
     - The fill is hv_tap_1, so the routed block has a tie in every gap (worst distance about 4 um) and
       the latch-up check judges nothing of the tap pitch. Rows of 31 um were shorter than the 36 um
       pitch, and odd rows got no tap of tapcell's.
     - minor
     - The core is 45 um wide (aspect ratio 0.5), so every row holds one of tapcell's own taps. A test
       replaces the fill with a copy of the tap that has no Activ and measures the taps alone (9.4 um
       in the run of this change).
     - tests/test_block.py.
   * - B6
     - A strap pitch of 20 um is no multiple of the 0.48 um Metal2 pitch, and pdngen counts the offset
       from the core edge, so straps sat 0.04 um to 0.2 um off the Metal2 tracks.
     - minor
     - Offset 10.32 um from the core edge, which sits on a site boundary, and one strap every 20.16 um
       (pitch 40.32 um, 19.96 um between a VDD strap and the VSS strap beside it) put every strap's
       centre on a track. A strap every 10.08 um left a 34-site flip-flop no legal place (DPL-0036).
     - tests/test_block.py (every strap on a track, no wider than 0.25 um and 20.16 um from the next).
   * - B7
     - VDD and VSS had no block pins, so the block could not be fed from outside and LVS would not see
       them as ports.
     - minor
     - ``define_pdn_grid -pins Metal2`` makes the straps the supply pins.
     - tests/test_stream.py (VDD and VSS are labelled in the GDS); signoff routed lvs.
   * - B8
     - A hand sum at the datasheet's 75 ps and 10 fF is 468 ps against 704 ps from OpenSTA, because the
       enable's driver carries eight inputs, so a band wide enough for it would pass a 1.5 times error.
     - minor
     - The hand sum looks each stage up at the load that OpenSTA reports and at the transition of the
       stage before, from the Liberty alone, and holds the edges to the timing senses.
     - tests/test_timing.py (within 2%; a swapped edge fails).

Review of the flip-flop work
----------------------------

The drawing and the characterisation of hv_dfrbp_1 were put to one reviewer with the plan, the work
orders, the facts of a schematic-level probe and the landed code. F3 belongs to the block's use of the
flip-flop, F2 and F4 to its characterisation.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - F1
     - The switch-level evaluator gave X on Q and Q_N at every capture that changed the stored bit. After
       reset, with D = 1 and CLK rising, m, mb, s and sb were guessed together, and each of the two
       self-consistent states differed from the previous one on some guessed net.
     - blocker
     - A net that no device drives keeps its previous value. The nets of a loop that a step closes start
       from the values they held when it closed, and the rest follow by settling. A loop whose seed is
       driven against its level stays X.
     - tests/test_switch.py and tests/test_agreement.py: the sequence of tests/cases/sequences, with
       captures of 1 into 0 and 0 into 1, against the Verilog model under Icarus; an unclocked keeper
       fighting the master's input gives X.
   * - F2
     - The 10 % CLK-to-Q rule cannot be measured for removal, where Q stays cleared and makes no
       transition, or for the RESET_B-low width, which has no clock edge, so the characteriser would stop
       and CI fail.
     - major
     - A removal point passes when Q and Q_N stay within 10 % of their cleared rails with no glitch past
       half swing. The RESET_B-low width passes when Q clears with RESET_B to Q within 10 % of its value
       for a long pulse.
     - tests/test_constraints.py: test_removal_point_against_a_second_transient and
       test_reset_low_width_against_a_second_transient (each passes at its value and fails twice the
       bisection's resolution past it), test_removal_stays_within_ten_percent_of_the_cleared_rails and
       test_clear_within_ten_percent_of_the_long_pulse (just inside and just past each bound).
   * - F3
     - Registering every input and output of the interlock block before the flip-flop has a Liberty
       leaves OpenSTA no input-to-output path, so block/timing.md and its tests fail.
     - major
     - EN and FAULT_N stay combinational to HS_ON and LS_ON, so block/timing.md times those paths in a
       section of their own. Since the flip-flop's Liberty landed, Yosys maps the registers to hv_dfrbp_1
       and a second section times them from register to register. block/timing.py fails if any instance
       goes without timing or a path leaves its section.
     - tests/test_timing.py on every ``make block`` in CI: test_enable_and_fault_are_timed_to_the_gate_commands
       and the hand sum of the worst input-to-output path at both corners, test_register_paths_against_the_liberty,
       and an untimed instance and a path out of its section among the failing cases.
   * - F4
     - Writing RESET_B to Q_N as a clear arc makes OpenSTA drop it without a warning, because a clear
       arc reads only cell_fall and Q_N rises. signoff judges arcs by sense and would pass it.
     - minor
     - RESET_B to Q is written as clear and positive_unate, RESET_B to Q_N as preset and negative_unate,
       as the kit's own flip-flop writes them, and the project's Liberty check refuses a rising output
       of a clear arc.
     - tests/test_liberty.py: test_opensta_drops_a_rising_clear_arc_without_a_word shows the loss,
       test_broken_flop_liberty_fails refuses it, and test_opensta_reads_the_flop_and_reports_its_preset_arc
       finds the arc in the written Liberty. tests/test_verilog.py:
       test_rising_output_of_the_clear_must_be_a_preset_arc refuses it in the model's entries.

Review of the next stage
------------------------

The plan for measured logical effort, sizing, the loop, the core cells' layout, strict library entries
and the split of characterisation was put to one reviewer with the statement of work and the whole
plan, after the first release. Only the findings that work has started on stand here so far.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - V8
     - A new entry could not be built from its entry alone. make drew the GDS from the committed macro
       only, extracted only the cells of signoff/voles.toml against committed schematics, and wrote the
       Verilog in every build, so a new hv_nor2_1 stopped at a missing rule and then at its missing
       Liberty. ``python -m voles.cli order`` needed the virtual environment, and the README did not say
       that signoff/voles.toml must name the cell.
     - minor
     - make draws and extracts from build/views where no committed view exists yet, writes the Verilog
       only in ``make views``, ``make test`` and ``make signoff``, and stops on a cell that
       signoff/voles.toml does not list. ``make order CELL=...`` records a new cell's series orders. The
       README gives the steps under "Adding a cell".
     - tests/test_new_cell.py runs the README's steps for hv_nor2_1 in a scratch copy of the tree, up to
       its LEF and signoff's drc, lvs, abutment and lef items, with no Liberty. tests/test_cli.py: every
       refusal in one run with nothing written, an unlisted cell refused, a new cell extracted against its
       built schematic, and the macro of each GDS rule.

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - U1
     - The flip-flop's model cleared only on a falling RESET_B edge, so RESET_B low from time zero
       (hv_tie_1, or a reg declared low under -g2012) left Q and Q_N x.
     - minor
     - A sequential UDP clears on the level.
     - tests/test_agreement.py: test_flop_cleared_by_reset_low_from_start.
   * - U2
     - The README called a channel's outputs exclusive, though both pulse on when both synchronised
       requests rise at one CLK edge, and it stated no pass criterion for the CLK widths.
     - minor
     - The README states both.
     - Documents only, no test.
