# Testbench run times

The figures below come from runs on this machine (8 cores), each `.ci/run` on a clean clone with an
environment of PATH and PDK_ROOT and an empty home.

| Part | Commit | Wall time (s) |
|---|---|---|
| unit tests, with the first set-up of their environment and the model builds | cf1f9eb | 61 |
| `signoff run signoff/pemca.toml`, spec check, Sparse solver, 30 ms servo runs (CI run) | cf1f9eb | 1362 |
| `signoff run signoff/pemca.toml`, faults check (CI run) | 8a33df8 | 1648 |
| `signoff run signoff/pemca.toml`, whole (the same CI run) | 8a33df8 | 3075 |
| `signoff run signoff/pemca.toml --only spec` by hand, with other simulations running | e86b2d7 | 1377 |
| unit tests, with the first set-up of their environment (CI run) | c76f428 | 67 |
| `signoff run signoff/pemca.toml`, spec check (CI run) | c76f428 | 1104 |
| `signoff run signoff/pemca.toml`, faults check (CI run) | c76f428 | 763 |
| `signoff run signoff/pemca.toml`, whole (CI run) | c76f428 | 1868 |
| `signoff run signoff/pemca_core.toml`, whole (CI run) | c76f428 | 6 |
| `.ci/run`, whole | c76f428 | 1950 |
| unit tests, with the first set-up of their environment (CI run) | d685295 | 84 |
| `signoff run signoff/pemca.toml`, spec check, with by-hand runs beside it for about 15 minutes (CI run) | d685295 | 5620 |
| `.ci/run`, whole, the CI run that landed the commit | 0b062c0 | 6642 |
| unit tests, with the first set-up of their environment (CI run) | 60536b3 | 84 |
| `signoff run signoff/pemca.toml`, spec check (CI run) | 60536b3 | 5512 |
| `signoff run signoff/pemca.toml`, faults check (CI run) | 60536b3 | 400 |
| `signoff run signoff/pemca.toml`, whole (CI run) | 60536b3 | 5914 |
| `.ci/run`, whole | 60536b3 | 6015 |
| unit tests, with the first set-up of their environment (CI run) | eff168c | 127 |
| `signoff run signoff/pemca.toml`, spec check, with other runs beside it for about its first 25 minutes (CI run) | eff168c | 6013 |
| `signoff run signoff/pemca.toml`, faults check (CI run) | eff168c | 476 |
| `signoff run signoff/pemca.toml`, whole (CI run) | eff168c | 6489 |
| `.ci/run`, whole | eff168c | 6643 |
| unit tests, with the first set-up of their environment (CI run) | 583d1ab | 71 |
| `signoff run signoff/pemca.toml`, spec check (CI run) | 583d1ab | 2492 |
| `signoff run signoff/pemca.toml`, faults check (CI run) | 583d1ab | 315 |
| `signoff run signoff/pemca.toml`, whole (CI run) | 583d1ab | 2807 |
| `signoff run signoff/pemca_core.toml`, whole (CI run) | 583d1ab | 9 |
| `.ci/run`, whole | 583d1ab | 2897 |

In the spec check of e86b2d7 the runs took, summed over corners and samples with eight runs at a time:
offset 2400 s (50 runs), startup 2218 s (5 runs of 80 ms, the longest 696 s), model 1753 s (5 runs, each
the tone, noise, offset and parameter decks one after the other), servo 1496 s (10 runs), tone 1018 s,
loop_mm 874 s, settle 386 s, loop 220 s, noise 210 s and the dead-time runs 57 s, while other simulations
shared the machine. The faults check reruns the rows that
its faults name, with and without each fault: model_gain_own (the model testbench at five corners),
dead_time_12 and servo_gain (ten servo runs). The whole of `.ci/run` took 32.5 minutes in the CI run of
c76f428, over the 30 minutes that CI aims at; its spec check took 1104 s, against 1362 s in the CI run of
cf1f9eb with Sparse and 30 ms servo runs, and its faults check 763 s, against 1648 s.

The blanking pulse added a second event to every half period of the clock, and each channel transient
now takes about 1.7 to 3 times as long (design notes, "Simulation time of the blanking"). In the CI run of
d685295 (`.ci/run` on a clean clone) the spec check took 5620 s and failed exactly the rows of
`signoff/pending`; the run was stopped in its faults check, which still reran the model testbench for the
feedback-capacitor fault then. Its runs took, summed with eight runs at a time: offset 9898 s (50 runs, the
longest 258 s), startup 9042 s (5 runs of 80 ms, the longest 2275 s), model 5727 s (5 runs, the longest
1217 s), tone 3073 s, loop_mm 1940 s, loop 482 s, noise 308 s and the dead-time runs 79 s, besides the servo
and settle runs. The faults check now reruns only short testbenches (held-node deck, DAC, blanking and dead
time, a few minutes), so the whole of `.ci/run` is estimated at about 100 minutes on eight cores, far over the
30 minutes aimed at. An earlier CI run of 9a91933, with by-hand simulations beside it, saw three start-up
runs stopped at signoff's default limit of 30 minutes, so the start-up testbench now has 60.

### Three attempts on the time of a channel transient

A 2 ms piece of the tone testbench at tt, run by hand (without the start-up file that `signoff` gives
ngspice), one ngspice run pinned to one core each, counted by ngspice's `rusage` (Newton iterations,
accepted and rejected time points), on the tree of 0b062c0:

| Attempt | Change | Iterations | Accepted / rejected points |
|---|---|---|---|
| - | as built | 14310 | 2072 / 457 |
| 1 | step limit 10 us instead of 2 us | 13824 | 1411 / 423 |
| 1 | `trtol=20`, `chgtol=1e-13`, `xmu=0.3` to `0.45`, or `method=gear` alone | 12096 to 18899 | |
| 2 | the blanking cell's ramps and gate replaced by constant levels (switches closed) | 8530 | 1865 / 309 |
| 2 | ideal pulses on BLK and BLKB | 10601 | 2595 / 312 |
| 2 | the bias and clock generator alone, the blanking testbench's shape | 8380 | 1891 / 347 |
| 3 | blanking cell with the multiplexer and the sink always on (now built) | 12434 | 2035 / 396 |
| 3 | as 3, `method=gear trtol=14` (now in the five channel testbenches) | 12570 | 2197 / 626 |

The clock generator's edges set the count for the whole channel: its 20 edges in 2 ms take about 35 time
points each within 0.1 us, at eight or more iterations a point, while the 1000 points that the 2 us step
limit forces cost about one iteration each, so a longer step limit saves little. The drawn clock
generator stays as drawn. The blanking cell cost about 40 % more iterations than a channel without it; the
rebuilt cell takes 13 % fewer than the first. Only a looser `reltol` (2e-3: 9992 iterations) cut the count
much further, and it was not taken, because the offset row reads microvolts. The 64-unit strings of the
integrator's R_int load every iteration (a run with each replaced by one resistor took 20 % less time at
the same count) but are the design's. The start-up testbench now runs 70 ms instead of 80: its common
mode moves 0.37 to 0.76 mV in the last 10 ms of the 80 ms records of the d685295 tree, so its settled check
holds. The whole CI therefore stays far above the 30 minutes aimed at.

In the CI run of 60536b3 (Gear's method, the rebuilt blanking cell, 70 ms start-up) the runs took, summed
with eight at a time: servo 12214 s (20 runs), offset 8316 s (50), startup 7968 s (5), model 5944 s (5),
tone 2663 s, loop_mm 2416 s, settle 1216 s, loop 593 s, noise 299 s, deadtime_mm 112 s, blank 83 s, dac
54 s and deadtime 8 s, against 9892 s for offset, 9042 s for startup and 3075 s for tone in the CI run of
d685295. The whole `.ci/run` took 100 minutes, against 111 minutes for the CI run that landed 0b062c0.

The CI run of 583d1ab has the design of 60536b3 and shared the machine with no other runs. Its runs took,
summed with eight at a time and read from the times of each run folder's files: servo 5635 s (20 runs, the
longest 376 s), offset 4086 s (50), startup 3327 s (5, the longest 806 s), model 2604 s (5), tone 1349 s,
loop_mm 826 s, model_params 756 s, settle 531 s, noise 205 s, loop 196 s, deadtime_mm 53 s, blank 41 s,
dac 24 s and deadtime 5 s. The servo, offset, start-up and model testbenches take four fifths of that sum.
The whole `.ci/run` took 48 minutes, about half the time of the CI run of 60536b3, and still over the
30 minutes aimed at.
