# Testbench run times

The figures below come from runs on this machine (8 cores). The whole of `.ci/run` on the final design was
not timed when this table was written.

| Part | Commit | Wall time (s) |
|---|---|---|
| unit tests, with the first set-up of their environment and the model builds | cf1f9eb | 61 |
| `signoff run signoff/pemca.toml`, spec check, Sparse solver, 30 ms servo runs (CI run) | cf1f9eb | 1362 |
| `signoff run signoff/pemca.toml`, faults check (CI run) | 8a33df8 | 1648 |
| `signoff run signoff/pemca.toml`, whole (the same CI run) | 8a33df8 | 3075 |
| `signoff run signoff/pemca.toml --only spec`, KLU for the transients, 19 ms servo runs | e86b2d7 | 1377 |
| `signoff run signoff/pemca_core.toml`, whole | fb5f20e | 19 |

In the spec check of e86b2d7 the runs took, summed over corners and samples with eight runs at a time:
offset 2400 s (50 runs), startup 2218 s (5 runs of 80 ms, the longest 696 s), model 1753 s (5 runs, each
the tone, noise, offset and parameter decks one after the other), servo 1496 s (10 runs), tone 1018 s,
loop_mm 874 s, settle 386 s, loop 220 s, noise 210 s and the dead-time runs 57 s. KLU and the shorter
servo runs did not shorten the spec check (1377 s against 1362 s). The faults check reruns the rows that
its faults name, with and without each fault: model_gain_own (the model testbench at five corners),
dead_time_12 and servo_gain (ten servo runs). The whole of `.ci/run` therefore takes about 45 minutes or
more, over the 30 minutes that CI aims at.
