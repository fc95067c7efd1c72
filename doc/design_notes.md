# Design notes

Each entry is a failure met while the channel was designed, with its cause and the fix. Figures are from
schematic simulations.

## Chopper quad

**Switch too resistive.** An NMOS of 5/0.15 um gave 1.79 kohm at ss_cold instead of the expected 1.16 kohm,
because the source at 0.7 V raises its threshold through the body effect, and the PMOS half conducts almost
nothing at that level. The NMOS was widened to 8 um, which gives 1.0 kohm.

## Clock generator

**Block deck too slow.** A fixed 0.2 ns step over 140 us of clock took four minutes. Block-level design used
a 2 us clock period instead, and the deadtime testbench runs two periods of the real clock.

**Edges stepped too coarsely.** With a 1 us step limit and the default integration, the bench stepped about
1 ns across the edges and read 6.09 ns against a 5.98 ns fine-step reference. The deadtime testbench sets
`method=gear trtol=1` in its own control block, which lands within 10 ps of the reference.

**Edges merged by the measurement.** A 1 us grouping gap joined two edges of a short reference run in the
dead-time post script. The gap is now 0.2 us.

**Long PMOS spread milder than expected.** A chain with both devices long (L = 2 um, 6.4 ns at tt) gave
9.45 ns at ss_cold and 10.3 ns at ss_hot, a spread of 0.67 to 1.62 times typical. The chosen chain, with the
NMOS long and the PMOS short, spreads 0.67 to 1.57 times typical. The long PMOS is worse, but it does not
reach the 11.1 ns at ss_cold that hand analysis predicted. The worst dead time is at ss_hot, not at ss_cold,
because the long NMOS loses more mobility at 70 C than it gains in threshold.

**Alpha fit weak on short devices at ss_cold.** The fitted law misses the kit's short devices by up to 14 %
at ss_cold, because VDD/2 is only about 0.1 V above their threshold there. The prediction of the dead time
reads 8 to 10 % low at every corner, as it also leaves out the contention between the long NMOS and the short
PMOS in the falling stages. The case stays in the tests as an expected failure.

## Capacitor network

**Cin/Cfb misread.** The first reading of the capacitor ratio was 96.8, because the current was taken at the
ON driver and included the gate capacitance of the Rf string to VPR. The ratio is now taken from the current
into a held GP. Even so it is 106.7 at 1 kHz, because of the string's distributed RC, and 104.2 at 5 kHz, so
the gain must be judged at the chopper frequency.

**Rb above Ut/I0.** Rb came out at 652 Mohm at tt against 431 Mohm expected from the 60 pA replica, because
the replica runs at 0.23 V of source-drain voltage, where drain-induced barrier lowering raises its current
above that of a unit near zero bias.

**Rf string rectifies.** The string conducts exponentially while the output is above GP and passes only about
I0/12 while it is below, whichever way its units face, because the asymmetry comes from the fixed gate
voltage. A chopped square wave of 50 mV a side pushes about 5 pA into GP. Each output must stay under about
100 mV of chopped swing.

**No measure on a noise analysis.** ngspice `meas` does not work on a noise plot, so the block deck reads the
spectrum vector by index.
