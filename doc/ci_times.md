# Testbench run times

With the servo, no run of `.ci/run` was timed whole on the final design. The figures below come from three
runs of `.ci/run` on clean clones (8 cores, an environment of PATH and PDK_ROOT and an empty home), each
stopped once its `pemca` spec check had ended or the next design change was made, and from a run of the
faults check alone.

| Part | Commit | Wall time (s) |
|---|---|---|
| unit tests, with the first set-up of their environment and the model builds | cf1f9eb | 61 |
| `signoff run signoff/pemca.toml`, spec check | cf1f9eb | 1362 |
| the same | fb5f20e | 1368 |
| the same, with every transient started from the unpowered channel | 3193d49 | 1507 |
| `signoff run signoff/pemca_core.toml`, whole | fb5f20e | 19 |
| `signoff run signoff/pemca.toml --only faults`, not ended when this table was written | 1da9b36 | over 1560 |

The spec check alone takes about 23 minutes, against 5.4 minutes before the servo. The testbenches of the
channel run about 2.4 times slower with the servo's blocks in place (the tone at tt took about 150 s of
wall time against 64 s), the servo testbench adds ten runs of 30 ms and the settle testbench five of 11 ms,
and the dac_sign_swapped fault reruns the servo testbench ten times. The faults check reruns the whole spec as its clean
reference before it judges the faults: after 26 minutes the fault runs of feedback_cap, short_dead_time and
dac_sign_swapped had ended, and the clean reference had not. The whole of `.ci/run` therefore takes about an
hour, over the 30 minutes that CI aims at.
