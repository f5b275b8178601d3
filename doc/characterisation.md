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
