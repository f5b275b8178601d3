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

The run below was made on 2026-12-20 from 18:33:57 to 18:47:16 UTC by `make views`, whose
`python -m voles.characterize` wrote the committed Liberty, on the netlists extracted from the cells of
this commit. The machine is an x86_64 Intel Xeon host at 2.0 GHz with 8 cores, which other jobs shared,
and ngspice-45. The whole `make views` took 13 min 37 s at 196% of a core by `/usr/bin/time`. Each corner
runs the shared deck and then the flip-flop's benches in series, and the times below are from the
command's own lines and the times at which each session's deck and log were written.

| corner | shared deck | flip-flop arcs and leakage | flip-flop constraints and widths | whole corner |
|---|---|---|---|---|
| typ_3p30V_25C | 462 s | 107 s | 216 s | 783 s |
| slow_3p00V_125C | 469 s | 110 s | 218 s | 797 s |

Both corners ran at once in 13.3 min, against a CI budget of 20 min on 2 cores for characterisation.

The second instance of each held side state makes the shared deck dearer. Run side by side on the same
host, the typical corner's deck took 479 s with 26 instances and 340 s with the 17 of the deck in which
each held input rose and then fell in one instance.

hv_tie_1 draws no more than 1e-4 pW at either corner, because every device of it has its drain at
its source's potential. That is below what the operating point resolves, and the sign of the figure
written for it is noise (-5.9e-5 pW at the slow corner in the timed run).

## Flip-flop

The delay arcs, pin capacitances, input energies and leakage of hv_dfrbp_1 are characterised by
`voles.flop`, which `make lib` does not call yet. `python -m voles.flop` runs it alone at both corners,
one after the other, and prints the figures at 75 ps and 10 fF. Its setup, hold, recovery, removal and
pulse widths are not part of it. Each corner takes two ngspice sessions on one thread, a transient
session over the whole table and an operating-point session for leakage, each in its own folder under
`build/characterize/CORNER/`.

The transient session holds six instances of the flip-flop, each with its own supply and the table's
load on both outputs. Each instance starts on a stored bit that nodesets on the inner nets s, sb, m and
mb give it, and both outputs are checked at its first edge. One input switches at the start of each
window. The first window moves the outputs and gives the arcs, and the later ones move no output and
give the input energies, so they are simulated only at 10 fF.

| instance | held | stored bit | first window | later windows |
|---|---|---|---|---|
| 0 | CLK = 0, D = 1, RESET_B = 1 | 0 | CLK rises, Q rises, Q_N falls | CLK falls, CLK rises, D falls |
| 1 | CLK = 0, D = 0, RESET_B = 1 | 1 | CLK rises, Q falls, Q_N rises | CLK falls, CLK rises, D rises |
| 2 | CLK = 0, D = 0, RESET_B = 1 | 1 | RESET_B falls, Q falls, Q_N rises | RESET_B rises, D rises, RESET_B falls |
| 3 | CLK = 0, D = 1, RESET_B = 1 | 1 | RESET_B falls, Q falls, Q_N rises | RESET_B rises, D falls, RESET_B falls |
| 4 | CLK = 1, D = 0, RESET_B = 1 | 1 | RESET_B falls, Q falls, Q_N rises | RESET_B rises, RESET_B falls |
| 5 | CLK = 1, D = 1, RESET_B = 1 | 1 | RESET_B falls, Q falls, Q_N rises | RESET_B rises, RESET_B falls |

The first window lasts the input ramp, 1.0 ns and 45 ns per pF of load, and a later window the ramp and
1.0 ns. Both outputs must end every window within 1% of their rails. In the timed run below they ended
within 0.38% (slow corner, 160 fF) and within 0.003% at the typical corner.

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

Each input energy is taken where the input's edge moves no output, against the input's own transition
at 10 fF. These windows follow the instance's previous edge by the ramp and 1.0 ns, so unlike the held
inputs of the shared deck they do not start from an operating point.

| pin | when | rising edge | falling edge |
|---|---|---|---|
| CLK | D & Q | instance 0, third window | instance 0, second window |
| CLK | !D & !Q | instance 1, third window | instance 1, second window |
| D | CLK | instance 1, fourth window | instance 0, fourth window |
| D | !CLK | instance 2, third window | instance 3, third window |
| RESET_B | each level of CLK and D, with !Q | instances 2 to 5, second window | instances 2 to 5, last window |

The capacitance of a pin is the greatest charge that it draws over any of its windows at 75 ps and
10 fF, divided by VDD. Leakage is taken in 12 states, the 8 of CLK, D and the stored bit with RESET_B
high and the 4 of CLK and D with RESET_B low, where the bit is 0. The operating-point session holds one
instance a state, each with its nodesets, and a state whose Q or Q_N is not within 1% of its rail stops
the run.

### Timed run

The run below was made on 2026-12-20 from 14:56:54 to 15:00:36 UTC with
`/usr/bin/time .venv/bin/python -m voles.flop --folder build/flop_run`, on the netlists extracted from
the cells of this commit and the code of its parent. The machine is an x86_64 Intel Xeon host at 2.0 GHz
with 8 cores, which other jobs shared (load average 2.8 to 3.7), and ngspice-45. The process was busy
for 220 s of its 221 s.

| corner | sessions | transients | operating points | seconds |
|---|---|---|---|---|
| typ_3p30V_25C | 2 | 49 | 12 | 122 |
| slow_3p00V_125C | 2 | 49 | 12 | 98 |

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
| CLK capacitance, rise and fall (fF) | 4.27, 4.23 | 4.09, 4.05 |
| D capacitance, rise and fall (fF) | 4.44, 4.44 | 4.28, 4.25 |
| RESET_B capacitance, rise and fall (fF) | 15.49, 15.63 | 14.94, 15.11 |
| leakage over the 12 states (pW) | 2.91 to 5.43 | 352 to 677 |
