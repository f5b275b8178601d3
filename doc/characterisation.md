# Characterisation

The Liberty files of voles_hv are written by `python -m voles.characterize` (`make lib`), one ngspice
batch session for each corner, the two sessions at once, each on one thread. A session includes the
netlists that `signoff extract` wrote, the kit's model sections of its corner, and one instance of a
cell for every input and every side state of the other inputs. Where the input switches the output
the instance gives the arc's delays, transitions and energies, and where the side state holds the
output it gives the input's own energy. Every transient analysis simulates all instances at once. A
transient covers one table point, with the input rising and then falling, a window after each edge that
grows with the load (1.5 ns plus 150 ns per pF) so that every output settles within 1% of its rail, and
a step limit of 10 ps.

| cell | instances that switch the output | instances that hold it |
|---|---|---|
| hv_inv_1 | 1 | 0 |
| hv_nand2_1 | 2 | 2 |
| hv_aoi21_1 | 5 | 7 |

| work in each session | count |
|---|---|
| table points (7 transitions by 7 loads), one transient analysis each | 49 |
| instances in each transient | 17 |
| operating points for leakage (every input state of every cell) | 16 |

## Timed run

The run below was made on 2026-12-20 from 00:09:29 to 00:12:45 UTC with
`/usr/bin/time .venv/bin/python -m voles.characterize`, on the netlists extracted from the cells of
this commit. The machine is an x86_64 AMD EPYC host with 8 cores, of which the run used two (191% of a
core by `time`), and ngspice-45.

| corner | session wall time | points | operating points |
|---|---|---|---|
| typ_3p30V_25C | 179 s | 49 | 16 |
| slow_3p00V_125C | 195 s | 49 | 16 |
| both at once, whole command | 196 s | | |

The CI budget for characterisation is 10 minutes on 2 cores. In a whole `.ci/run` on a clean clone of
this commit's parent, held to cores 0 and 1 by `taskset -c 0,1`, the sessions took 161 s and 171 s and
the whole CI run 310 s. The flip-flop's constraint bisections are
not part of this run, because the flip-flop is not built yet.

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
at 10 fF.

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
