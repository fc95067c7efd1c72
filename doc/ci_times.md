# Testbench run times

The times below come from one whole run of `.ci/run` on a clean clone of commit b59730a with an
environment of PATH and an empty home alone (8 cores), with the drawn core extracted. Each ngspice run is
single-threaded, so its wall time, taken from the times of its run folder's command and log files, stands
for its CPU time. The model testbench runs its ngspice decks one after another and builds the model with
two compiler jobs. Sign-off ran up to eight runs at once, so a run may read slightly long.

| Testbench | Runs | Total (s) | Longest run (s) |
|---|---|---|---|
| tone | 5 | 292 | 64 (tt) |
| noise | 5 | 5 | 1 (tt) |
| offset | 50 (10 mismatch samples at 5 corners) | 804 | 19 (ff_cold, sample 5) |
| deadtime | 5 | 5 | 1 (ss_hot) |
| deadtime_mm | 50 (10 mismatch samples at 5 corners) | 45 | 2 (ss_cold, sample 3) |
| loop | 15 (electrodes of 10 kohm, 1 mohm and 1 Gohm) | 31 | 5 (ff_cold, 1 Gohm) |
| loop_mm | 50 (10 mismatch samples at 5 corners) | 158 | 5 (ff_cold, sample 8) |
| startup | 5 | 719 | 170 (ss_hot) |
| model | 5 | 444 | 94 (tt) |
| model, feedback-capacitor fault | 5 | 459 | 98 (ff_cold) |
| deadtime, short dead-time fault | 5 | 5 | 1 (ss_hot) |
| deadtime of `pemca_core` | 5 | 7 | 2 (ff_hot) |

The whole of `.ci/run` took 557 s of wall time and 50.6 minutes of user CPU time. Of that,
`signoff run signoff/pemca.toml` took 503 s (its spec check 326 s and the two faults 176 s) and
`signoff run signoff/pemca_core.toml` 10 s, with DRC, LVS, the row and the layout fault. The unit tests,
with the first set-up of their environment and the two model builds, and `make layout` took the remaining
44 s.

At tt the model testbench spent 86 s of wall time in its transistor decks (held-node AC 11 s, dead time
1 s, noise 1 s, offset 15 s, tone 58 s), 7 s in building the model and under a second in the model's 25 ms
run, and it counted 95.6 s of CPU time.
