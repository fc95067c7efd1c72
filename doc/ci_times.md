# Testbench run times

The times below come from one whole run of `.ci/run` on a clean clone with an empty home (8 cores), with
the drawn core extracted. Each ngspice run is single-threaded, so its wall time, taken from the times of
its run folder's command and log files, stands for its CPU time. Sign-off ran up to eight runs at once, so
a run may read slightly long.

| Testbench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| tone | 5 | 283 | 64 (ff_cold) |
| noise | 5 | 6 | 2 (ss_hot) |
| offset | 50 (10 mismatch samples at 5 corners) | 822 | 20 (tt, sample 4) |
| deadtime | 5 | 5 | 1 (ss_cold) |
| deadtime_mm | 50 (10 mismatch samples at 5 corners) | 58 | 2 (ss_cold, sample 8) |
| loop | 15 (electrodes of 10 kohm, 1 mohm and 1 Gohm) | 31 | 5 (ff_cold, 1 Gohm) |
| loop_mm | 50 (10 mismatch samples at 5 corners) | 173 | 8 (ss_cold, sample 7) |
| startup | 5 | 756 | 205 (ss_hot) |
| deadtime of `pemca_core` | 5 | 5 | 1 (ss_cold) |

The whole of `.ci/run` took 376 s of wall time. Of that, `signoff run signoff/pemca.toml` took 354 s (its
spec check 349 s and the dead-time fault 4 s), and `signoff run signoff/pemca_core.toml` 7 s, with DRC,
LVS, the row and the layout fault. The unit tests, with the first set-up of their environment, and
`make layout` took the remaining 15 s.
