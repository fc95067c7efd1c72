# Testbench run times

The times below come from the first whole run of `.ci/run` on a clean clone (8 cores, schematic netlists).
Each ngspice run is single-threaded, so its wall time, taken from the times of its run folder's command and
log files, stands for its CPU time. The machine ran up to eight runs at once, so a run may read slightly long.

| Testbench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| tone | 5 | 220 | 49 (ff_cold) |
| noise | 5 | 6 | 1 |
| offset | 50 (10 mismatch samples at 5 corners) | 584 | 17 |
| deadtime | 5 | 4 | 1 |
| loop | 5 | 7 | 2 |
| startup | 5 | 567 | 166 (ss_hot) |

The sign-off's spec check took 269 s of wall time, the dead-time fault 2 s, and the whole `signoff run`
273 s. The unit tests took 6 s.
