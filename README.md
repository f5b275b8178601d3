# Voles

Voles is a library of 3.3 V logic cells for IHP SG13G2, built from the kit's thick-oxide devices
(sg13_hv_nmos at L = 0.45 um, sg13_hv_pmos at L = 0.40 um). The cells sit in rows of their own, 4.62 um
high on a 0.48 um site (voles_hv_site), and never abut the kit's 1.2 V rows. They are meant for
gate-driver and sensor-interface blocks that need fast logic at the driver's supply.

A combinational cell is generated from a Boolean expression in `cells/library.yaml`. The expression is
synthesised into a static CMOS stage, sized by logical effort, ordered along an Euler trail of both
diffusion strips and laid out by a KLayout Ruby macro that calls the drawing procedures of
`macros/voles_cell.rb`. The tie and tap cells are not generated: their netlists in `cells/` and their
macros call the same procedures. Every number of the row is in `template/hv_row.yaml`, which Python and Ruby both read.

## Running

    make signoff    # sets up .venv, builds every view, characterises both corners and runs signoff
    make test       # sets up .venv, builds what the tests read, extracts, and runs the tests

`.ci/run` runs both on a fresh virtual environment with an empty HOME.

The library is judged by `signoff`, a tool that the project needs and that is installed on the
machine (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. Until every part
is built the verdict is SIGNOFF OPEN, and `signoff/pending` lists every open item with its reason.

Extraction is Magic's, through `signoff extract`, because klayout-pex is served here only for Python
3.12 and the project runs on Python 3.11. The extracted netlists in `build/extracted/` are the ones
that characterisation simulates.

## Cells

| cell | function | transistors | width (sites) | area (um2) |
|---|---|---|---|---|
| hv_inv_1 | Y = !A | 2 | 3 | 6.65 |
| hv_nand2_1 | Y = !(A & B) | 4 | 5 | 11.09 |
| hv_aoi21_1 | Y = !((A1 & A2) \| B1) | 6 | 7 | 15.52 |
| hv_tie_1 | L_HI = 1, L_LO = 0 | 4 | 5 | 11.09 |
| hv_tap_1 | NWell tie to VDD, substrate tie to VSS | 0 | 1 | 2.22 |
| hv_dfrbp_1 | Q = D at the rising edge of CLK, Q = 0 while RESET_B is low, Q_N = !Q | 32 | 34 | 75.40 |

The area is the outline, the SIZE of the cell's LEF (width by the 4.62 um row height), which is also the
Liberty area. signoff's spec rows read a larger area from the bounding box of the GDS, which takes in the
NWell and ThickGateOx drawn beyond the outline (a `tool:` row of `signoff/pending`).

The cells are tapless. hv_tap_1 ends every row and is placed by `tapcell -distance 18`, which gives a
tap every 36 um in each row, within the 20 um of rules LU.a and LU.b from any diffusion. Until a filler
exists, hv_tap_1 also fills every gap, so taps abut taps.

In hv_tie_1 the diode-connected MN0 and MP0 hold the gates of MP1 and MN1 near the rails, so both
outputs come from drains and no gate sits on a rail.

hv_dfrbp_1 is a master-slave flip-flop with transmission gates, and its loops are closed by clocked
devices. CLK drives one inverter (clkn), which drives a second (clkp). RESET_B acts through NAND gates
in both latches. Its 16 poly columns carry the gates in pairs, and four of them are cut between the
strips, so that the NMOS gate takes one clock and the PMOS gate the other. The n strip breaks twice and
the p strip four times. The inner wiring is Metal1 and poly only, on eleven named tracks of the macro,
and several nets (m, mb, s, sb and clkn) pass from one strip to the other through their own gate
columns, so that other nets can cross between them. Every NMOS of the flip-flop is 1.0 um wide, the
series pairs included, which keeps a Metal1 track free over the n strip above the rail contacts.

## Views

| view | committed | built by `make` under |
|---|---|---|
| schematic | `cdl/CELL.cdl` (hand cells: `cells/CELL.cdl`) | `build/views/cdl/` |
| layout plan | `macros/CELL.rb` | `build/views/macros/` |
| GDS | never committed | `build/gds/` |
| abstract | `lef/CELL.lef`, `lef/voles_hv_site.lef` | `build/views/lef/` |
| behaviour | `verilog/CELL.v` | `build/views/verilog/` |
| timing and power | `lib/voles_hv_typ_3p30V_25C.lib`, `lib/voles_hv_slow_3p00V_125C.lib` | `build/views/lib/` |

`make` writes only under `build/`. It generates the CDL and macros, draws the GDS, writes the LEF and
extracts every cell, which needs no Liberty. `make views` copies the built views over the committed
ones, characterises both corners and writes the Verilog, the step before a commit, and signoff's
rebuilt check holds each committed view equal to its rebuilt copy (Liberty figures within 1%). Each
view is built from the committed views before it: the LEF from the GDS of the committed macros, the
Liberty from the netlists that `signoff extract` writes from that GDS, and the Verilog from the
committed typical Liberty. A view that is not committed yet is taken from `build/views/` instead, so a
new cell is drawn, abstracted and extracted before anything of it is committed. A hand cell is drawn
from the macro that its entry names. The GDS is drawn with `klayout -b` and `RUBYLIB=macros`.

`cells/library.yaml` is read strictly, and every entry is checked before any view is written. Each
refusal is one line that names the cell and the key (`hv_bad_1: drive: -1 is not a positive number`),
every refusal of the file is reported in one run, and no view of any cell is left behind. An unknown
key, a cell or key given twice, an output named as an input, a drive or load_ff that is not a positive
number, more than 6 inputs, a missing hand netlist or macro, and port names that SPICE would join
(names that differ only in case, VDD, VSS and the inner nets n1, p1 and so on) are refused, and so is a
cell that sizing or layout cannot build. `voles.cli install` copies only views of the cells in
`cells/library.yaml`.

The template is checked in the same way by Python and by the Ruby procedures. A missing key, a
non-number, a row height that is not a whole number of 0.42 um Metal1 tracks, a site width other than
the Metal2 pitch and a layer that the template's layer table does not hold stop the build with the
key's name. `rails.layer` and `pins.layer` name the layers of the rails and the pins, whose pin and
text purposes are the layers of the same name with `_pin` and `_text`. Both are Metal1, the layer of
the cells' wiring, and the procedures draw no via to another layer.

The trail search tries at most 100,000 candidates (partial trails extended by one device) for one
cell, and a 6-input NAND needs 5,752. Where the bound is reached, the best trail found so far is kept
and `make order` says so. It is a legal trail, and it depends only on the network and the bound.

The LEF gives each input pin its ANTENNAGATEAREA and each output its ANTENNADIFFAREA, measured on the
built GDS, so that a router can find and repair antenna faults on long nets.

### Adding a cell

A combinational cell is added from its expression. These are the steps, which `tests/test_new_cell.py`
runs for hv_nor2_1 in a scratch copy of the tree.

1. Add the entry under `cells:` in `cells/library.yaml` (expression, inputs, output, drive, load_ff).
2. `make order CELL=hv_nor2_1` lets the trail search choose the order of each series chain once and
   records it as the entry's `stack`.
3. Add the name to `cells` under `[library]` in `signoff/voles.toml`. signoff extracts and judges only
   the cells listed there, and `make` stops on a cell that is missing from it.
4. `make` draws, abstracts and extracts the cell from `build/views/`.
5. `.venv/bin/python -m voles.cli install cdl macros lef` commits its schematic, macro and LEF, and
   `signoff run signoff/voles.toml --only drc,lvs,abutment,lef` judges its layout.
6. `make views` characterises it at both corners, installs its Liberty and writes its Verilog, after
   which it needs a datasheet bench `benches/datasheet/ds_CELL.sp` with its `[[bench]]` entry for the
   specification's rows.

## Characterisation

`make lib` runs `python -m voles.characterize`, one ngspice batch session for each corner, both at
once and single-threaded, on the netlists of `build/extracted/` and the kit's model sections for that
corner. Each session holds one instance of a cell for every input and every side state that lets the
input switch the output, and one more instance a cell for leakage. The control script steps through
the table points with `alterparam` and `reset`, and every figure comes back as a `voles NAME = VALUE`
line. A measure that fails, a line that does not parse, a missing figure, an ngspice error or an output
that does not settle within 1% of its rail stops the run with the cell, arc and table point. Every
transient runs with a 10 ps step limit, because ngspice's own step control overstates the output
transition by up to a third at the slowest input ramps. The max_capacitance of each output is the least
load at which one of its transitions reaches the 2.4 ns max_transition at that corner.

| corner | process | VDD | temperature |
|---|---|---|---|
| typ_3p30V_25C | tt | 3.3 V | 25 C |
| slow_3p00V_125C | ss | 3.0 V | 125 C |

The tables are 7 input transitions (0.02 to 2.4 ns) by 7 loads (1 to 160 fF), with the kit's
thresholds: delays from 50% to 50%, transitions from 20% to 80% of a linear input ramp. Each delay,
transition and energy is the worst side state, so the timing groups carry no `when`. Internal energy
is the energy drawn from VDD over the edge, less leakage and, on a rising output, less the load's
C VDD^2. It can be slightly negative on a falling output at fast input edges, where the input's
coupling returns charge to VDD, and the sum of the two edges is what signoff compares. Every input is
the related pin of one internal_power group on the output that it switches. An input edge that leaves
the output where it is (a side input holding it) is simulated too, each edge in an instance of its own
that starts from the DC operating point of the state before it, as for an input that toggles rarely
(an enable). A node that floats in that state is recharged by leakage between such edges, and that
charge is drawn from VDD, so an input toggled fast costs less, as `doc/characterisation.md` gives. The
input pin carries one internal_power group for each such state, with the state as its `when`, against
the input transition at 10 fF. Pin capacitance is the charge that the input draws over a whole edge, divided by VDD, at 75 ps and 10 fF. Leakage is
given for every input state. The Verilog path delays are the cell_rise and cell_fall entries at
75 ps and 10 fF of the typical Liberty, as each model's first lines state. The timed run is in
`doc/characterisation.md`.

The flip-flop hv_dfrbp_1 has benches of its own, run in the same corner's thread after the shared deck.
`voles/flop.py` takes its arcs from CLK and RESET_B on the same 7 by 7 grid, its pin capacitances, the
energy of every edge and its leakage in 12 states. Every input edge has an instance of its own that
starts from the DC operating point of the state before it, whose stored bit is set by nodesets on the
inner nets, so an edge that leaves Q and Q_N where they are costs what it does for an input that
toggles rarely, as in the shared deck. Those edges are simulated at 10 fF only, in a session of their
own. Q and Q_N move together, so each books half of the window's energy.
`voles/constraints.py` finds setup and hold of D and recovery and removal of RESET_B against the rising
CLK, in 3 by 3 tables of 75 ps, 0.3 ns and 1.2 ns on both pins, by a 6-step bisection seeded from the
neighbouring point, and the least pulse widths of CLK high, CLK low and RESET_B low at 75 ps. A setup,
hold or recovery point passes when Q captures the right value with CLK to Q and to Q_N within 10% of
their values for data settled 2.5 ns before the edge. A removal point passes when Q and Q_N stay within
10% of their cleared rails, and the RESET_B-low width when Q clears with RESET_B to Q within 10% of its
value for a long pulse. A CLK high or CLK low width passes when Q captures the right value, a 1 and a 0
alike, with CLK to Q and to Q_N, both timed from the rising edge of CLK, within 10% of their values for
data settled 2.5 ns before the edge. The flip-flop's Verilog model takes its path delays and timing
checks from the typical Liberty, as each model's first lines state.

The Liberty writer gives a flip-flop the cell group that the kit gives sg13g2_dfrbp_1, so that Yosys's
dfflibmap maps a register with an active-low clear to it and OpenSTA times it. Its ff group (IQ, IQN)
has next_state D, clocked_on CLK and clear !RESET_B. Q has the function IQ and Q_N has IQN, CLK is the
clock pin and D has nextstate_type data. Its timing groups are these.

| pin | timing_type | timing_sense | related pin | tables |
|---|---|---|---|---|
| Q, Q_N | rising_edge | non_unate | CLK | cell_rise, rise_transition, cell_fall, fall_transition |
| Q | clear | positive_unate | RESET_B | cell_fall, fall_transition |
| Q_N | preset | negative_unate | RESET_B | cell_rise, rise_transition |
| D | setup_rising, hold_rising | | CLK | rise_constraint, fall_constraint |
| RESET_B | recovery_rising, removal_rising | | CLK | rise_constraint |

Q_N rises as the clear acts, and its arc is a preset arc, because OpenSTA reads only the fall tables of
a clear arc and drops the rest without a warning. The constraint tables are 3 by 3 over 0.075, 0.3 and
1.2 ns, the constrained pin's transition by the clock's, in a template (constraint_3x3) that the header
holds only when a flip-flop is written. The pulse widths are the pin attributes min_pulse_width_high and
min_pulse_width_low of CLK and min_pulse_width_low of RESET_B. Every pin carries its own internal power
with its `when` over the other pins and Q, and each output carries internal power related to CLK and
to RESET_B. Leakage is given in the 12 states of CLK, D, RESET_B and the stored bit (Q), which is 0
while RESET_B is low. The max_capacitance of each output is found as for the other cells, from the
transitions of all its arcs. When a flip-flop is written, the writer checks its own text against the
faults that the Liberty tests list, and stops on any.

The flip-flop's Verilog model holds a path from CLK to Q and to Q_N with the rising_edge entries at
75 ps and 10 fF, and from RESET_B to Q and to Q_N with the single delay of the clear and of the preset
arc there. Its $setup and $hold limits are the greater of the rise and fall constraint at 75 ps on
both pins, $recovery and $removal take the rise constraint there, and a negative entry is written as 0,
since these checks take no negative limit. $width takes the pulse widths. Under -gspecify, Icarus
Verilog simulates the paths and warns of each timing check, which it does not support. The stored bit is
a sequential UDP, so the clear acts on the level of RESET_B, as in the cell, also where RESET_B is
already low when simulation starts. An unknown RESET_B, D or CLK edge makes the bit x unless every
known value in its place would give the same bit.

## Datasheets

The benches in `benches/datasheet/` print what the specification's rows bind at both corners:
`delay_ps` (the slowest arc, side state and edge, 50% to 50%, with a 100 ps input ramp from 10% to 90%
and 10 fF on the output), `energy_fj` (internal energy per output toggle, the load's charge excluded)
and `toggle_mhz` (the highest input rate at which the output still reaches 10% and 90% of VDD, by a
bisection of 9 steps). `make docs` writes `doc/datasheets/CELL.md` from the last signoff run and
`doc/comparison.md`, the cells against the kit's 1.2 V cells at the same point, from the typical
Liberty.

The flip-flop's bench prints the same three figures for CLK and Q. Its delay is CLK to Q, with D
settled 1 ns before each CLK rise, and its energy is taken per CLK cycle while Q toggles, with the
C VDD^2 of both loads left out. Its toggle rate is the highest clock rate at which Q, with D driven from
Q_N, changes at every CLK rise. The level of Q drives a trigger at 10% and 90% of VDD, and a rate
passes only where the trigger flips once in about every period over six cycles, so that a missed
capture fails it. The sheet of hv_dfrbp_1 adds, from the Liberty files, its arcs from CLK and RESET_B at
the datasheet point, its setup, hold, recovery and removal times at 75 ps on both pins and its least
pulse widths, and `doc/comparison.md` sets it against sg13g2_dfrbp_1 by area, CLK to Q, setup and hold.

The tap cell hv_tap_1 has no logic, so a stated bench (`benches/tap/hv_tap_1.sp`) stands in for the
logic and arc checks. It holds the extracted tap at the full supply and reads the DC current into its
VDD port, and it ramps the supply of a second copy from 0 V in 1 ns to take the rail capacitance from
the charge drawn. Magic's extraction of the tap holds only the capacitance of its rails, not the well
junctions, so the bench shows that the layout adds no conducting path between VDD and VSS and what it
adds to the rails' capacitance. The current is bound at 0.1 pA at both corners, a fiftieth of the
static leakage of hv_inv_1 at the slow corner with its input low (5.2 pA), so that a path through a
tap could not hide among the leakage of the cells. The tap's ties to the wells are judged in the
routed block, by the LVS of signoff's routed check, which compares every transistor's body.

## Routed block

`make block` builds the cross-conduction interlock of a four-channel half-bridge gate driver in
`build/block/` and times it. An output is on only while its own synchronised request is high, the other
request of its channel is low, EN is high and FAULT_N is high. This holds once the outputs settle after
a CLK edge. HS_ON and LS_ON are combinational, so where both synchronised requests of a channel rise at
the same CLK edge, both outputs pulse on together before the permit falls, and a driver that takes them
as gate commands needs dead time of its own.

| port | direction | function |
|---|---|---|
| CLK | input | clock of every register |
| RESET_N | input | asynchronous active-low clear of every register |
| HS_IN[3:0], LS_IN[3:0] | input | high-side and low-side requests of each channel |
| EN, FAULT_N | input | enable, and the active-low fault of the driver |
| HS_ON[3:0], LS_ON[3:0] | output | the gate commands |
| STATUS[3:0] | output | high while both synchronised requests of a channel were high at the last CLK edge |
| REV[1:0] | output | die revision, 2'b10 |

Every register is an hv_dfrbp_1 on CLK, cleared while RESET_N is low, so the block holds 20 of them.

| register (each channel) | D | Q |
|---|---|---|
| hs_stage1, then hs_stage2 | HS_IN[i] | hs[i], the synchronised high-side request |
| ls_stage1, then ls_stage2 | LS_IN[i] | ls[i], the synchronised low-side request |
| status | hs[i] & ls[i] | STATUS[i] |

EN and FAULT_N bypass the registers and reach HS_ON and LS_ON through logic alone, so that a fault or a
disable acts at once. Each channel's permit, !((hs & ls) | !(EN & FAULT_N)), is one hv_aoi21_1, and
HS_ON = hs & permit, LS_ON = ls & permit. The permit is instantiated in `block/interlock.v`, because abc
does not find that form, and Yosys's dfflibmap maps the registers to hv_dfrbp_1 through the typical
Liberty. The revision gives hv_tie_1 both of its outputs through Yosys's hilomap. The library has no buffer yet, and abc's default mapper needs one, so `block/synth.tcl` maps with
abc's older `map`.

`block/flow.tcl` (OpenROAD) places the 51 cells, 20 of them hv_dfrbp_1, in rows of voles_hv_site at 30%
utilisation, in a core twice as wide as it is high. It makes the template's tracks, puts hv_tap_1 at both
ends of every row and every 36 um by `tapcell -distance 18`, draws Metal1 rails with 0.20 um Metal2 straps
on Metal2 tracks, one every 20.16 um so that the flip-flop fits between two, places, fills every gap with
hv_tap_1 and routes on Metal2 to Metal5. It stops if the router leaves a violation or `check_antennas`
finds one. `block/stream.py` writes the GDS from the routed DEF with the kit's layer map and each cell's
own GDS, which signoff's routed check judges with the kit's DRC deck and LVS.

`block/latchup.py` measures the worst distance from any P+ Activ in NWell to a contacted NWell tie of the
same well, and from any N+ Activ to a contacted substrate tie, against the 20 um of rules LU.a and
LU.b (SG13G2 Layout Rules, section 7.2.2), in a straight line. The kit runs LU.b in its main deck only
as a test that each NMOS diffusion touches the grown ties, and LU.a only in its maximal deck. The
diffusion is cut into convex pieces, and each piece is searched only against the ties that a grid
finds around it, so time and memory grow linearly with the block. The reported distance is never below
the true one and at most 0.00001 um above it, and a search that does not settle within its count of
splits fails the check. On the generated block of `tests/test_latchup.py` (20,049 instances in 41 rows,
820 by 189 um) one run took 5.8 s and 160 MB of resident memory, as measured by

    .venv/bin/python -m pytest -q tests/test_latchup.py -k generated_block --basetemp=build/latchup
    /usr/bin/time -v .venv/bin/python block/latchup.py build/latchup/test_generated_block0/block.gds

OpenRCX extracts the
parasitics with the kit's nominal rules, OpenSTA times the block at both corners with 75 ps input slews
and 10 fF output loads, and `make docs` copies the result to `block/timing.md`.

CLK is a 10 ns clock that reaches the registers over its routed net, with no clock tree, so its wire
delay is propagated. HS_IN and LS_IN are asynchronous to CLK, and the paths into the synchronisers'
first stage are false paths. `block/timing.md` gives the paths from EN and FAULT_N to HS_ON and LS_ON,
the worst setup and hold slack between registers and the highest clock rate at each corner, and
`block/timing.py` fails if any instance goes without timing or a reported path leaves its section.

## Row

The layers and rules that shape the row are in the template with their reasons. Three points are
worth knowing when a cell is drawn without the generator.

- DigiBnd (16/0) covers exactly the outline. Inside it the kit's deck applies the thick-oxide NWell
  rules of section 8.1 of the SG13G2 Layout Rules (0.31 um and 0.24 um in place of 0.62 um).
- ThickGateOx and NWell reach 0.30 um and 0.31 um beyond the side edges, so that a tap can end a row.
- The tap's ties are 0.26 um wide and use the 0.05 um Activ enclosure of a contact that the same
  section allows inside DigiBnd; with the default 0.07 um, two abutted taps would break Act.b. Logic
  cells keep 0.07 um. The outer diffusion of a logic cell keeps 0.155 um to 0.18 um from its side
  edge, as the template's margins state, so that it clears the tap's implants.

## Tools

KLayout 0.30 with its Python module, Magic and Netgen (through signoff), ngspice 45 with the kit's
models, Icarus Verilog, Yosys, OpenROAD with OpenRCX, OpenSTA, Python 3.11 with PyYAML, liberty-parser, SymPy and pytest, and `signoff`. The kit is read from
`$PDK_ROOT/ihp-sg13g2`.
