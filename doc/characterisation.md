# Characterisation

The Liberty files of voles_hv are written by `python -m voles.characterize` (`make lib`), one ngspice
batch session for each corner, the two sessions at once, each on one thread. A session includes the
netlists that `signoff extract` wrote, the kit's model sections of its corner, and one instance of a
cell for every input and every side state that lets the input switch the output. hv_inv_1 gives one
instance, hv_nand2_1 two and hv_aoi21_1 five (A1, A2, and B1 in three side states), so every transient
analysis simulates all eight arcs at once. A transient covers one table point, with the input rising
and then falling, and a window after each edge that grows with the load (1.5 ns plus 150 ns per pF)
so that every output settles within 1% of its rail before the next edge.

| work in each session | count |
|---|---|
| table points (7 transitions by 7 loads), one transient analysis each | 49 |
| arc instances in each transient | 8 |
| arc transients in all (instances by points) | 392 |
| operating points for leakage (every input state of every cell) | 16 |

## Timed run

The run below was made on 2026-12-19 from 23:50:42 to 23:53:06 UTC, with
`/usr/bin/time -v .venv/bin/python -m voles.characterize`, on the netlists extracted from the cells of
this commit. The machine is an x86_64 AMD EPYC host with 8 cores, of which the run used two (198% of a
core by `time`), and ngspice-45. A KLayout job ran on the same host during the run.

| corner | session wall time | points | operating points |
|---|---|---|---|
| typ_3p30V_25C | 143 s | 49 | 16 |
| slow_3p00V_125C | 143 s | 49 | 16 |
| both at once, whole command | 144 s | | |

hv_tie_1 draws no more than 1e-4 pW at either corner, because every device of it has its drain at
its source's potential. That is below what the operating point resolves, and the sign of the figure
written for it is noise (-9.85e-5 pW at the slow corner).

The CI budget for characterisation is 10 minutes on 2 cores. The flip-flop's constraint bisections are
not part of this run, because the flip-flop is not built yet.
