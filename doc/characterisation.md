# Characterisation

The Liberty files of voles_hv are written by `python -m voles.characterize` (`make lib`), one ngspice
batch session for each corner, the two sessions at once, each on one thread. A session includes the
netlists that `signoff extract` wrote, the kit's model sections of its corner, and instances of each
cell for every input and every side state of the other inputs. Where the input switches the output, one
instance gives the arc's delays, transitions and energies, with the input rising and then falling.
Where the side state holds the output, two instances give the input's own energy, one for each edge.
Every transient analysis simulates all instances at once. A transient covers one table point, with a
window after each edge that grows with the load (1.5 ns plus 150 ns per pF) so that every output
settles within 1% of its rail, and a step limit of 10 ps.

| cell | instances that switch the output | instances that hold it |
|---|---|---|
| hv_inv_1 | 1 | 0 |
| hv_nand2_1 | 2 | 4 |
| hv_aoi21_1 | 5 | 14 |

| work in each session | count |
|---|---|
| table points (7 transitions by 7 loads), one transient analysis each | 49 |
| instances in each transient | 26 |
| operating points for leakage (every input state of every cell) | 16 |

## Held inputs

An input edge that leaves the output where it is starts from the DC operating point of the state
before it, which is where its instance's transient starts. The input of one instance rises at the
start of the first window and that of the other falls, and both are measured over that window. The
energy is the charge drawn from VDD over the window times VDD, less the cell's mean leakage over it,
and it is written at 10 fF against the input transition. This is what an input that toggles rarely
(an enable) costs. A node that floats in the state before the edge is recharged by leakage between
such edges, and that charge is drawn from VDD.

In hv_aoi21_1 with A1 and A2 high, the net p1 between B1's PMOS and the A1/A2 pair floats while B1 is
high. Leakage through the A1/A2 pair holds it at 3.28 V at the typical corner. With B1 low, p1 is joined
to Y through B1's PMOS, which leaves it a threshold above Y, at 0.89 V. When B1 falls, p1 drops by
2.4 V and its capacitance to the n-well draws that charge from VDD. When B1 rises, its coupling to the
n-well returns charge to VDD. The two levels of p1 are the operating points of
test_held_input_energy_from_its_operating_point in tests/test_tables.py, which holds them and compares
both edges with a transient of its own.

| B1 with A1&A2 | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| rise_power at 75 ps (fJ) | -10.37 | -8.76 |
| fall_power at 75 ps (fJ) | 21.06 | 18.50 |
| rise and fall at 20 ps (fJ) | 10.65 | 9.71 |
| signoff's ngspice figure at 20 ps and 1 fF (fJ) | 10.37 | 9.36 |

The Liberty figures are from the timed run below. The last row is from `signoff run signoff/voles.toml
--only arcs` (signoff 1.6c) on that Liberty, in which all 158 items of the arcs check passed.

An input that toggles fast costs less, because the floating node has no time to be recharged. With B1
toggled at 235 MHz (a 4.25 ns period and 125 ps ramps), p1 stays near its level with B1 low, and a
cycle of B1 draws -0.007 fJ from VDD at the typical corner. The same bench gives 0.35 fJ a cycle for
hv_nand2_1's A with B low, whose Liberty gives 0.50 fJ at 75 ps. These are the five settled cycles of
test_held_input_energy_in_steady_toggling in tests/test_tables.py, which holds both figures. A power
tool that reads the Liberty books the rarely toggled figure, so it overstates an input that toggles
fast while the output is held, by up to 10.7 fJ a cycle of hv_aoi21_1's B1.

## Timed run

The run below was made on 2026-12-20 from 19:23:34 to 19:38:00 UTC by `make views`, whose
`python -m voles.characterize` wrote the committed Liberty, on the netlists extracted from the cells of
this commit. The machine is an x86_64 Intel Xeon host at 2.0 GHz with 8 cores, which other jobs shared,
and ngspice-45. The whole `make views` took 14 min 27 s at 199% of a core by `/usr/bin/time`. Each corner
runs the shared deck and then the flip-flop's benches in series, and the times below are from the
command's own lines and the times at which each session's deck and log were written.

| corner | shared deck | flip-flop arcs, held edges and leakage | flip-flop constraints and widths | whole corner |
|---|---|---|---|---|
| typ_3p30V_25C | 460 s | 139 s | 252 s | 852 s |
| slow_3p00V_125C | 465 s | 138 s | 252 s | 855 s |

Both corners ran at once in 14.3 min, against a CI budget of 20 min on 2 cores for characterisation.

The second instance of each held side state makes the shared deck dearer. Run side by side on the same
host, the typical corner's deck took 479 s with 26 instances and 340 s with the 17 of the deck in which
each held input rose and then fell in one instance.

hv_tie_1 draws no more than 1e-4 pW at either corner, because every device of it has its drain at
its source's potential. That is below what the operating point resolves, and the sign of the figure
written for it is noise (-5.9e-5 pW at the slow corner in the timed run).

## Flip-flop

The delay arcs, pin capacitances, input energies and leakage of hv_dfrbp_1 are characterised by
`voles.flop`, which `make lib` runs in each corner's thread after the shared deck. `python -m voles.flop`
runs it alone at both corners, one after the other, and prints the figures at 75 ps and 10 fF. Its
setup, hold, recovery, removal and pulse widths are found by `voles.constraints` and are not part of it.
Each corner takes three ngspice sessions on one thread, each in its own folder under
`build/characterize/CORNER/`: a transient session over the whole table for the arcs, a transient
session at 10 fF for the input edges that move no output, and an operating-point session for leakage.

Every instance of the flip-flop has its own supply and the table's load on both outputs, and one of
its inputs switches, at 0.2 ns. The transient starts from the DC operating point of the state
before that edge, whose stored bit is set by nodesets on the inner nets s, sb, m and mb, and both
outputs are checked at the edge. The arc session holds the six instances whose edge moves Q and Q_N.

| instance | before the edge | stored bit | edge |
|---|---|---|---|
| 0 | CLK = 0, D = 1, RESET_B = 1 | 0 | CLK rises, Q rises, Q_N falls |
| 1 | CLK = 0, D = 0, RESET_B = 1 | 1 | CLK rises, Q falls, Q_N rises |
| 2 | CLK = 0, D = 0, RESET_B = 1 | 1 | RESET_B falls, Q falls, Q_N rises |
| 3 | CLK = 0, D = 1, RESET_B = 1 | 1 | RESET_B falls, Q falls, Q_N rises |
| 4 | CLK = 1, D = 0, RESET_B = 1 | 1 | RESET_B falls, Q falls, Q_N rises |
| 5 | CLK = 1, D = 1, RESET_B = 1 | 1 | RESET_B falls, Q falls, Q_N rises |

The window of an arc lasts the input ramp, 1.0 ns and 45 ns per pF of load, and that of a held edge the
ramp and 1.0 ns. The end of each window is a corner of the input's waveform, so that it is a time point.
Both outputs must start and end every window within 1% of their rails. In the timed run below they
ended within 0.37% (slow corner, 160 fF) and within 0.003% at the typical corner.

The step limit is 10 ps up to 20 fF and grows with the load beyond it, to 40 ps at 80 fF and 160 fF.
Against a 2.5 ps limit, at six points between 40 fF and 160 fF, it moves no delay, transition or energy
by more than 0.62% at the typical corner and 0.28% at the slow corner, less than the 10 ps limit itself
moves the transitions at 1 fF (1.6%). The waveforms and loads of each table point are set with `alter`,
because `alterparam` needs a `reset`, which reads the kit's model files again at every point (about
0.8 s). Each transient ends on a stop condition just past its last window, with its stop time twice as
far. A transient that runs to its stop time can be left a last step too small to take and end in
"timestep too small". In trials this happened at some stop times and not at others a few picoseconds
away, so no choice of stop time avoids it.

The CLK arcs come from instances 0 and 1, and each RESET_B entry is the slowest of instances 2 to 5. At
75 ps and 10 fF the clear of Q_N is slower with CLK high (520 ps against 335 ps with CLK low at the
typical corner), and that of Q is the same in all four within 0.4%. The energy of an output edge is the
energy drawn from VDD over its window, less the mean leakage over the window and less the C VDD^2 of the
output that rises. Q and Q_N move in the same window, so the arcs to Q and to Q_N each hold half of
that window's energy, and a power tool that adds the two outputs counts it once.

### Held edges

The held session holds 16 instances, one for each input edge that leaves Q and Q_N where they are, and
runs at the seven input transitions at 10 fF. As with the held inputs of the shared deck, each edge
starts from the operating point of the state before it, which is what an edge of an input that toggles
rarely costs. The energy of an edge is the energy drawn from VDD over its window, less the mean leakage
over the window, against the input's own transition.

| pin | when | state before the rising edge | state before the falling edge |
|---|---|---|---|
| CLK | D & Q | CLK = 0, D = 1, stored 1 | CLK = 1, D = 1, stored 1 |
| CLK | !D & !Q | CLK = 0, D = 0, stored 0 | CLK = 1, D = 0, stored 0 |
| D | CLK | CLK = 1, D = 0, stored 0 | CLK = 1, D = 1, stored 1 |
| D | !CLK | CLK = 0, D = 0, stored 0 | CLK = 0, D = 1, stored 0 |
| RESET_B | each level of CLK and D, with !Q | RESET_B = 0, stored 0 | RESET_B = 1, stored 0 |

RESET_B is high wherever the table does not give it. With RESET_B and D low, the net x1 between the D
and RESET_B NMOS of the input NAND floats. When RESET_B rises, x1 is joined to n1 and charged from VDD,
so a rise from the operating point, where leakage has pulled x1 low, draws more from VDD than one that
follows a clear closely, which leaves x1 near a threshold below VDD. The deck of
test_held_reset_energy_against_a_deck_of_its_own in tests/test_flop.py shows this at the typical corner
with 75 ps ramps and 10 fF. From the operating point x1 is at 0.06 V and the rise returns 67.89 fJ to
VDD, against 67.35 fJ in the Liberty. At the end of a clear's window (1.575 ns after the clear began) x1
is at 1.72 V and the rise returns 71.05 fJ. The test holds both levels of x1, both edges against the
characteriser's figures within 2% and the rise after a clear outside 3%. The Liberty of the parent commit,
whose held windows followed the instance's previous edge by the ramp and 1.0 ns, gave 70.67 fJ.

The capacitance of a pin is the greatest charge that it draws over any of its windows at 75 ps and
10 fF, divided by VDD, so D, the falling CLK and the rising RESET_B take theirs from held edges alone.
Leakage is taken in 12 states, the 8 of CLK, D and the stored bit with RESET_B high and the 4 of CLK and
D with RESET_B low, where the bit is 0. The operating-point session holds one instance a state, each
with its nodesets, and a state whose Q or Q_N is not within 1% of its rail stops the run.

### Timed run

The run below was made on 2026-12-20 from 19:43:01 to 19:48:38 UTC with
`/usr/bin/time .venv/bin/python -m voles.flop --folder build/flop_run`, on the netlists extracted from
the cells of this commit and the code of its parent. The machine is an x86_64 Intel Xeon host at 2.0 GHz
with 8 cores, which other jobs shared (load average 1.7 to 2.1), and ngspice-45. The process was busy
for 337 s of its 337 s. The session times are the times at which each session's deck and log were
written.

| corner | arc session | held session | operating points | whole corner |
|---|---|---|---|---|
| typ_3p30V_25C | 112 s, 49 transients | 63 s, 7 transients | 3 s, 12 states | 177 s |
| slow_3p00V_125C | 103 s, 49 transients | 52 s, 7 transients | 2 s, 12 states | 157 s |

Run side by side on the same host from 19:40:20 to 19:42:49 UTC, the typical corner took 131 s with the
benches of the parent commit, in which the six arc instances went on to the held edges at 10 fF, and
147 s with these.

Figures at 75 ps and 10 fF, from that run:

| figure | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| CLK to Q, rise and transition (ps) | 461.5, 122.2 | 703.7, 193.8 |
| CLK to Q, fall and transition (ps) | 432.8, 72.0 | 654.7, 107.9 |
| CLK to Q_N, rise and transition (ps) | 366.6, 119.5 | 554.2, 189.0 |
| CLK to Q_N, fall and transition (ps) | 305.3, 89.7 | 461.5, 136.9 |
| RESET_B to Q, fall and transition (ps) | 192.1, 74.4 | 283.5, 110.9 |
| RESET_B to Q_N, rise and transition (ps) | 520.4, 118.0 | 808.9, 186.9 |
| energy of Q rising and Q falling from CLK (fJ) | 321.6, 346.3 | 258.9, 279.4 |
| energy of the clear from RESET_B (fJ) | 451.8 | 362.1 |
| CLK capacitance, rise and fall (fF) | 4.25, 4.27 | 4.07, 4.09 |
| D capacitance, rise and fall (fF) | 4.42, 4.44 | 4.27, 4.25 |
| RESET_B capacitance, rise and fall (fF) | 15.48, 15.63 | 14.97, 15.11 |
| CLK held energy with D & Q, rise and fall (fJ) | 144.14, 176.53 | 118.18, 141.91 |
| CLK held energy with !D & !Q, rise and fall (fJ) | 151.98, 170.82 | 124.26, 137.35 |
| D held energy with CLK, rise and fall (fJ) | 5.36, 66.50 | 4.78, 53.20 |
| D held energy with !CLK, rise and fall (fJ) | 122.49, 184.64 | 98.83, 147.87 |
| RESET_B held energy with !CLK & !D, rise and fall (fJ) | -67.35, 71.57 | -53.99, 57.54 |
| RESET_B held energy with !CLK & D, rise and fall (fJ) | 82.31, 233.96 | 66.69, 186.18 |
| RESET_B held energy with CLK & !D, rise and fall (fJ) | -72.37, 76.56 | -58.13, 61.67 |
| RESET_B held energy with CLK & D, rise and fall (fJ) | -49.43, 103.77 | -39.96, 83.76 |
| leakage over the 12 states (pW) | 2.91 to 5.43 | 352 to 677 |
