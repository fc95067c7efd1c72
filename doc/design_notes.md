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

## OTA and bias

**Open-loop gain 69 dB.** The first input pair at L = 0.18 um loaded the folding node with its drain
conductance, and the short NMOS cascodes had only 0.2 V across them. The pair moved to L = 0.25 um, the
cascodes to 128/8 um, and the VBNC self-cascode now sets the folding node near 0.35 V.

**Noise of 31 nV/rtHz at 5 kHz.** The 40/1 um PMOS loads dominated the flicker noise of the OTA. The loads and
the tail went to L = 4 um with four times the width, and the folding sinks to L = 20 um.

**I0 spread 2.3 times over the corners.** The mirrors of the VPR current used unequal widths and lengths, and
the kit scales each corner's threshold shift with 1/W and 1/L. Every ratio is now a count of identical 8/8 um
fingers, and the spread is 1.21 times.

**Input capacitance of 11.5 pF.** With 2000 um2 of gate a device, overlap and junction capacitance of 8000 um
of width made the input capacitance far larger than the gate area alone suggests. The pair was cut to
1600 um2 a device, which gives 8.8 to 9.1 pF.

**Common-mode loop could not be opened.** The CMFB sense pairs sat on the output nets inside the OTA, so a
probe at the OTA outputs left the common-mode loop closed. The sense gates now have their own ports, SENP
and SENN, at the end of the OTA's port list, which the channel ties to the outputs.

**Common-mode margin of 1.9 degrees.** The common-mode crossover at 5 MHz sat on the folding-node pole and the
CMFB diode pole. The control share of the sinks was cut from 10/14 to 4/14, and 0.5 pF of MIM was added on
each output.

**Output common mode stuck at 1.87 V at the ff corners.** After a cut of the control share to 2.5/14, its range
was smaller than the corner-to-corner mismatch between the sinks and the loads. A share of 4/14 with fixed
sinks of 42.5 um holds the common mode at every corner.

**IBIAS at 41 V with EN low.** The bench's current source had nowhere to go with the IBIAS diode opened. A
switch on the inverted EN now takes the bench current to VSS.

**Parallel runs collided.** Two `signoff sim` runs of one testbench wrote into the same folder. Each run
that goes beside another now has its own `--out`.

## Channel

**Static loop gain is no measure of the chopped gain.** With the switches held in phase 1, the first 1 Mohm
resistor of the low-pass filter loads the OTA, and the differential loop gain falls to about 10 dB at 5 kHz.
That static picture predicts a gain near 38 dB, but the tone testbench measures 40.1 dB at tt, because in
the chopped channel the output chopper demodulates the signal before the filter, so the filter's input
impedance is taken at the tone frequency, where it is high. The loop testbench is kept for the phase margins
alone.

**Gain centred high.** With 104 units of Cin the gain was 40.13 dB at tt and 40.46 dB at ff_hot, within
0.04 dB of the upper limit, because the systematic losses came out smaller than the budget's 3.8 %. Cin
was cut to 101 units, which put the gain at 39.76 to 40.21 dB over the corners
(`signoff sim signoff/pemca.toml tone --corner CORNER`, schematic, with I0 at 60 pA).

**Start from 100 mV below VCM too slow at ss_cold.** A gate-biased pseudo-resistor passes at most about I0
towards a node below VCM, so GP and GN climb at a fixed slew of I0 over about 30 pF. Three attempts were
recorded with `signoff sim signoff/pemca.toml startup --corner ss_cold --at start_mv=-100` (schematic):

| Attempt | I0 at tt | Input common mode at 50 ms, from its operating point | Result |
|---|---|---|---|
| 1 | 60 pA | 26 mV, still moving 4.3 mV in the last 10 ms | no value |
| 2 | 86 pA | about 9 mV, moving 1.03 mV in the last 10 ms | no value |
| 3 | 98 pA | 7.7 mV | met |

The third attempt divides the replica current by 14 instead of 24 in the last mirror of `pemca_bias`. It
lowers Rb and raises the pseudo-resistor noise, so the noise at ff_hot rose from 35.1 to 36.9 nV/rtHz
(`signoff sim signoff/pemca.toml noise --corner ff_hot`).

**Supply current rings from point to point.** In the tone record at tt, the current through the 1 ohm
supply resistor jumps between 48.8 and 96.1 uA from one time point to the next between clock edges. The
trapezoidal integration rings on the supply node's current, while the charge that it carries is right. The
tone testbench reports the mean over whole chopper periods, 72.48 uA. A copy of the deck with
`option method=gear` holds the current at 72.47 uA between edges, with the same mean (72.48 uA) and the
same gain (39.962 dB against 39.962 dB). Both runs are `signoff sim` at tt on the schematic. Any supply
current that is plotted or passed on is taken from the period mean.

## Drawn core

**Dead time longer once drawn.** With the extracted clock generator and quads in place of the schematic,
the dead time rose from 5.99 to 6.73 ns at tt and from 9.39 to 10.56 ns at ss_hot, which leaves 12 % to
the 12 ns limit (`signoff sim signoff/pemca.toml deadtime --corner CORNER`, extracted core). The drawn
wiring adds about 52 fF inside the generator and 10 fF on each gate net inside each quad, on top of the
40 fF route estimates. No change was made, and the alpha-power prediction, which counts no drawn wiring,
now reads 18 to 20 % low.

**Gate nets of the quad not wired exactly alike.** With each signal net joining two neighbouring
quadrants, P1 and P2 fall on the diagonals of the 2 x 2 array and must cross, so the four gate nets run
as parallel tracks whose stubs lengthen outward. They carry 9.73 to 10.79 fF against 10.35 to 10.45 fF on
the four signal nets. The order P1, P2, P1B, P2B keeps each pair of like phases one track apart.

**Mismatch reruns differ from sign-off's.** A sample's `run.sp`, rerun by hand in its folder, gave another
operating point (VPR of 0.305 V against 0.326 V), because sign-off's runs read a `.spiceinit` that sets
`ngbehavior=hsa`. A hand rerun of a sign-off deck must point `SPICE_USERINIT_DIR` at the run's own
`spice` folder.

## Mismatch

**Start-up stuck in one of ten samples.** Over 10 mismatch samples at ss_cold (`make mismatch-records`,
schematic), nine start-ups end 2.4 to 2.5 mV from the operating point, but sample 8 ends 12.97 mV away,
against the 10 mV limit. A 240 ms rerun of that sample shows why. During the first 20 ms the OTA outputs
swing up to 400 mV apart while the common-mode and differential loops settle, and the exponential
conduction of the Rf strings pumps their inner nodes down. In the ON-to-GN string of this sample, five
inner nodes reach 7 to 25 mV and stay there. With both terminals of those devices far below VPR plus a
threshold, they conduct only leakage, so the string is open, the OTA outputs settle 111 mV apart, and the
input common mode sits 10.5 mV below its operating point, unchanged from 80 to 240 ms. The same sample,
started from its operating point with the supply already up, stays within 0.4 mV of it over 20 ms. The fix is a power-on preset that pulls VPR low for
the first milliseconds, so that every pseudo-resistor conducts hard and the strings reset to their ends.
It is a new block and is not built. After the change of the folding sinks below, the ten samples end 2.39
to 2.48 mV from their operating points (`make mismatch-records`, extracted core). The sinks' new fingers
change the draws of every sample, so this shows only that none of these ten latches, not that the latch
is gone. The case stays in the design review as an open hazard.

**Output common mode outside 600 to 800 mV.** The first CI run of the mismatch rows at every corner gave
an OTA output common mode of 581 mV at ss_cold (sample 6) and up to 790 mV at ff_hot, a spread of 209 mV
against a window of 200 mV. The output common mode moved about 10 mV for each 0.1 uA that the control
sinks had to make up, and the control current needed ranged from 0.47 uA at ss_cold to 2.58 uA at
ff_hot. Most of that range came from the corners, not from mismatch. The folding sinks were one 42.5 um
wide device mirrored from the 2 um wide IBIAS diode, and the kit shifts the threshold of narrow devices
differently at each corner. Four attempts were run with `signoff sim signoff/pemca.toml loop_mm --corner
CORNER --samples 10` (extracted core):

| Attempt | Change | Output common mode (mV) | Control current (uA) | Common-mode margin (deg) |
|---|---|---|---|---|
| 1 | control share 8/14, sinks narrowed to match | 651 to 728 | 2.2 to 4.2 | 40 to 44 |
| 2 | as 1, with 1.0 pF and then 1.5 pF on each output | 651 to 728 | 2.2 to 4.2 | 53 to 58, then 60 to 64 |
| 3 | control share 6/14 and 1.0 pF on each output | 608 to 724 | 1.00 to 3.09 | 63 to 74 |
| 4 | share 4/14, each sink 24 fingers of the 2/20 diode, CMFB diodes 12/8 | 650 to 752 | 1.33 to 2.68 | 64.9 to 71.7 |

The first two lose the common-mode margin, and the third meets every row with only 8 mV and 0.15 uA to
spare. The fourth was kept. Its sinks track the IBIAS diode over the corners, so the control current needed no
longer spreads with the corner, and the narrower CMFB diodes (4/12) centre the output near VCM. It keeps
the 0.5 pF on each output and the common-mode crossover near 1.4 to 1.8 MHz. The gain now spans 39.86 to
40.04 dB over the corners instead of 39.78 to 40.17 dB, the ripple at ff_hot fell from 2.8 to 0.34 mV,
and the noise at ff_hot from 36.9 to 35.0 nV/rtHz (`signoff run signoff/pemca.toml`, extracted core).

## Model

**Model build of 16 MB of C++.** The first model called its update task from the tick, the clock edges
and the end of the dead time. Verilator expands every call of a task in place, so the build generated
16 MB of C++ and took 60 s. The fix advances the states in one `always` block that the other processes
wake through an event, which brings one build to about 8 s.

**Long model record not uniformly spaced.** The first 10 s record of `make model-record` failed in
`scripts/model_spectrum.py` because its rows drifted off the 50 us grid: the testbench added the record
interval to the next row's time on every row, and the rounding built up until a row landed on the next
40 ns update. The fix places row k at k times the interval.

## Noise stretch goal

The noise budget of the channel as it stood (`make datasheet-records` before the change, extracted core)
put 35.0 nV/rtHz at ff_hot, against the stretch goal of 30. The OTA and its bias gave 24.1 of it, the
pseudo-resistors 16.4, the electrodes 19.2 and the switches 2.3. Within the OTA, the folding sinks gave as
much as the input pair: 8.5 nV/rtHz of thermal and 8.0 of flicker noise each, against 8.1 of thermal noise
for each half of the pair. Each Rb gave 10.9. The electrodes are the bench's, so the cut had to come from
the OTA and Rb, about 325 (nV/rtHz)^2 of the 845 that the channel adds at ff_hot. Three attempts were run
with `signoff sim signoff/pemca.toml noise --corner CORNER` at every corner (extracted core), and the loop,
tone and start-up testbenches at the corners named below.

| Attempt | Change | Noise, tt / ss_cold / ss_hot / ff_cold / ff_hot (nV/rtHz) | Other rows |
|---|---|---|---|
| 1 | tail 34 to 51 uA (48 fingers), folding sinks 24 to 32 fingers | 29.3 / 28.4 / 31.1 / 28.5 / 32.1 | output common mode 782 mV at ss_cold |
| 2 | as 1, with Cin of 202 units and Cfb of 2 | 25.3 / 24.9 / 27.0 / 24.5 / 27.1 | margin with the leads off 56.9 deg at ss_cold, 60.5 at ff_hot |
| 3 | as 2, tail of 49 fingers (53 uA), sinks of 33 fingers, 1.06 pF on each output | 24.9 / 24.4 / 26.5 / 24.1 / 26.8 | all run rows met |

A larger tail lowers the thermal noise of the pair and, referred to the input, that of the sinks, because
the sinks' current grows more slowly than the pair's transconductance. The first attempt therefore cut the
OTA's share by a third but left ss_hot and ff_hot above 30. Doubling Cin and Cfb halves the input-referred
noise of Rb and Rf, whose currents are referred through Cin, and lowers the OTA's factor (Cin + Cfb +
Cp)/Cin from 1.32 to 1.16. It also moves the electrodes' pole into Cin down to 380 kHz, below the new
differential crossover, so with the leads off (1 Gohm) the feedback factor rises to about 1/18 and the
crossover reached 3.3 MHz with 57 degrees of margin at ss_cold. The third attempt puts 1.06 pF instead of
0.5 pF on each output, which brings the leads-off margin to 65.9 degrees at ss_cold and 69.1 at ff_hot, and
trims the tail to 49 fingers and the sinks to 33, which centres the output common mode between 676 and 746 mV
over the corners with 1.7 to 2.6 uA of control current. The start-up error is 3.7 mV at ff_cold and 1.9 mV at
ss_hot, the gain 39.95 dB at ss_cold and 39.84 dB at ff_hot, and the supply current 89.5 to 91.4 uA. The
third attempt was kept, and the whole sign-off judges it.

A try at folding sinks of 4/40 um fingers, for a quarter of their flicker noise at the same current, stopped
in ngspice before it gave a figure: nfet_01v8 has no model bin above L = 20 um. The sinks stay 2/20 fingers.

**Start from 100 mV below VCM slow again after Cin was doubled.** With 202 units of Cin the OTA inputs
carry about 1.8 times the capacitance, and the pseudo-resistors still pass at most I0 towards a node below
VCM. Started 100 mV below VCM at ss_cold, the input common mode was 21.1 mV from its operating point at
50 ms and 3.6 mV at 80 ms, read from the run's record, and the testbench gave no value because it was still
moving 3.3 mV in its last 10 ms. Two larger replica currents were tried, by the division in the last mirror
of `pemca_bias` (`signoff sim signoff/pemca.toml startup --corner ss_cold --at start_mv=-100`, and
`signoff sim benches/records.toml tone --corner ss_cold_hv` and `tone_range`, extracted core):

| Division | I0 at tt | Start 100 mV below VCM, at 50 ms | Gain at ss, 1.98 V, 0 C | Gain with 5 mVpp at ss_cold | Largest electrode offset at tt |
|---|---|---|---|---|---|
| 14 | 98 pA | no value (21.1 mV, still moving) | 39.92 dB | 39.44 dB | 2 mV |
| 7 | 196 pA | 3.07 mV | 39.65 dB | | |
| 9 | 152 pA | 6.57 mV | 39.79 dB | 39.07 dB | 1 mV |

A larger I0 speeds up the recovery but costs gain wherever the outputs swing far from VCM: at ss with 1.98 V
and 0 C, where the OTA output common mode sits near 780 mV, and with large or offset inputs, where the Rf
strings conduct further into their exponential region. The start from below VCM is a recovery from a
disturbance that the specification does not judge, while the input range is that of normal use, so the
division by 14 (98 pA) was kept, and the slower recovery stays open in the design review.

## Electrode offset servo

**Chopped integrator amplifier turns charge injection into output DC.** The plan chopped the fine
loop's amplifier at its summing nodes. A quad from `pemca_chop` between two 20 pF nodes (1 Gohm to
0.7 V) and two 2 pF nodes, clocked by `pemca_clkgen`, pushed a differential DC current of -44 to
+40 fA (sigma 24 fA) into the 20 pF side over 10 fixed-seed mismatch samples at tt. R_int of 26 Gohm
turns that into -1.1 to +1.0 mV of channel output DC, against 2 mV for the whole output-DC row. The
amplifier is therefore not chopped. Its large NMOS pair puts its offset once at the output, which is
the channel's input offset times 100, and its flicker noise reaches the input divided by Cin/Cdsl of
101.

**Code of the servo testbench stayed at zero.** `signoff sim ... --at offset_mv=300` appends the
parameter after the deck, and the code and its bits, derived from `offset_mv` by `.param` lines inside
the deck, kept the default offset of zero. The first +300 mV run applied the offset with code 0. The
code is now computed by `.func` at the point of use.

**Coarse DAC charge arrived at once.** With the far plates switched straight onto the DAC units, every
chopper edge put up to 12.5 pC on GP and GN while the same charge from the electrodes still flowed
through 10 kohm and the input switch into Cin (about 0.46 us). The OTA output then had to swing
12.5 pC/0.41 pF, far beyond its rails. It saturated on every edge, the Rf strings pumped the input
common mode up by 57 mV, and the fine loop lost its gain. At tt with +300 mV the gain was 27.9 dB and
the output DC -273 mV. The fix gives each far-plate group a res_high_po in series, sized so that R C
is 460 ns for every group and for the fine units (`scripts/gen_cnet.py --match-ns`). The OTA output
then swings about 0.56 V on an edge instead of hitting its rails. The resistors cost noise, because each one's thermal noise reaches GP
through its own units: about 12 nV/rtHz at the input, which took the folded part at tt from 29.4 to 32.2 nV/rtHz
(`signoff sim signoff/pemca.toml noise --corner tt` before and after, and `make datasheet-records`).

**FAST on Rb and Rf disabled the fine loop.** The first FAST also raised the pseudo-resistor current
of Rb and Rf 29 to 30 times, through 29 switched fingers in `pemca_bias`. With Rf at 160 Mohm the
feedback high-pass droops within each half period, and at +300 mV the output stayed at -70 mV while
the integrator ran from 0 to 560 mV, and moved to +290 mV when FAST was released (tt, gain 35.4 dB).
The same run with FAST acting on R_int alone gave 39.78 dB. FAST now acts on R_int alone, so it no
longer mends the slow recovery from below VCM or the Rf-string latch after power-up (design review
rows 4 and 16).

**Integrator latched with its outputs low.** Released from 0.7 V in the operating point, both
integrator outputs fell to VSS, C_int pulled both summing nodes down with them, and the NMOS input pair
turned off, so the drivers stayed off. A weak detector on the sensed output common mode now pulls both
driver gates down while the common mode is below about 0.5 V. From outputs held at 0.7 V the outputs
recover in 0.3 ms, and from a supply ramp with FAST low they come up without latching.

**Integrator state of the operating point.** The integrator has no DC path, so an operating point leaves it
wherever the solver puts it. An `.ic` of 0.7 V on both outputs opened its common-mode loop in the operating
point, which left the driver gates at 0.195 V. The outputs fell at time 0, the pair turned off, and in
one offset sample the fine loop was still dead when FAST was released, so the sample read 124 uV. A
10 Tohm resistor across each C_int instead gave the integrator a DC gain of about 2.6e5 in the operating
point, because FAST is high there and R_int is only about 38 Mohm. The integrator then started far from its
settled value, and 9 of 10 offset samples at tt missed 20 uV (up to 387 uV). The transient decks now hold
each C_int with a 100 Mohm bench conductance that is gone from 1 us on, and FAST stays high for 3 ms in
the offset deck. The worst of 10 samples at tt is then 6.5 uV. A 100 Mohm hold still started the
integrator 31 mV from its settled value at ff_hot, where FAST settles with about 1.4 ms, and one sample
read 40.7 uV. The hold is now 10 Mohm. With it, one mismatch sample at ss_cold found no operating point in
the first CI run (gmin and source stepping and the transient fallback all failed). A `.nodeset` of the
integrator's outputs, summing nodes and sense node at 0.7 V let that sample converge, but in the next CI run
the operating point brought the integrator's common mode up at 1.3 V in an offset sample at ss_hot and at
0.9 V in the -300 mV servo run there, from where it fell and stuck near 0.48 V while FAST was high (38 uV
and 9.4 dB). The integrator's operating point is not unique. Starting the channel's transients from the
supply at 0 V instead, ramped in 100 us as in the start-up testbench with FAST high, gave 19.0 uV at
ss_cold and 13.6 uV at ss_hot with FAST held 3 ms, and in the CI run with FAST held 4 ms one sample at
ff_cold read 28.1 uV, because the channel's own power-up transient still moves the integrator. The
testbenches therefore keep the 10 Mohm hold without nodesets, which met the row in 49 of 50 samples (at most
8.83 uV), and the sample at ss_cold without an operating point stood open in `signoff/pending`.
That sample's operating point failed in every stepping method, with every node voltage NaN at the end. The
hold was a behavioural source, `i = v * (time < 1u ? 100n : 0)`. Run by hand (without signoff's start-up
file, see below), the same deck converged with a plain 10 Mohm resistor in its place through ngspice's dynamic gmin stepping, while the behavioural source
needed source stepping, which converged or not with the length of the run (a 20 us run converged, the 7 ms
run did not). The hold is now a plain resistor, and each transient stops at 1 us, alters both resistors to
1e30 ohm and resumes. `signoff sim signoff/pemca.toml offset --samples 10` then met the row in all 50
samples, at most 8.82 uV (ff_hot sample 6), 6.12 uV in the sample at ss_cold that had failed.
With the FAST steering (below, "VCM moved when FAST was released"), the spec check of commit e86b2d7 found one sample at ss_cold
(208 uV) and, after one more sink, `signoff sim` found one at ss_hot (20.6 uV) whose operating point failed
in every stepping method; ngspice's transient fallback then left both integrator outputs near 1.3 V. The
same deck converged in dynamic gmin stepping when run by hand without signoff's start-up file, which sets
`ngbehavior=hsa`; with that file it failed as in sign-off, so by-hand checks of convergence use it. A
1 Mohm resistor from each integrator output to the bench's 0.7 V source, altered away at 1 us with the
other holds, let the sample at ss_hot converge in dynamic gmin stepping with the same state as before.

**Integrator's common-mode sense held a wrong DC.** The first sense node sat on two MIM units from each
output and on strings of anti-parallel diode-connected PMOS devices for DC. Near zero bias the strings pass
picoamps, so a charge left on the MIM units in the first microseconds stayed for tens of milliseconds. At
ss_cold one offset sample ran with the integrator's common mode at 0.51 to 0.56 V and read 201 uV, and
another ended at 0.85 V. A 4 Mohm res_high_po from each output to the sense node, beside the MIM units,
holds the true average at every frequency. The worst offset sample at ss_cold is then 7.7 uV.

**Output DC after FAST is released at +/-300 mV.** The row asks for at most 20 uV at the input, 2 mV at
the output. Three attempts were run at tt with `signoff sim signoff/pemca.toml servo --corner tt`:

| Attempt | Change | Output DC, +300 / -300 mV (uV at the input) | Gain (dB) |
|---|---|---|---|
| 1 | far plates switched at once, FAST on Rb, Rf and R_int | 2731 at +300 | 27.9 |
| 2 | far plates matched to 460 ns, FAST on R_int alone, tone from time 0 | 685 / 62 | 39.85 / 39.67 |
| 3 | as 2, tone from the release of FAST, integrator held in the operating point | 1273 / 1263 | 40.27 / 39.63 |
| 4 | as 3, FAST fingers steered so that VCM carries the same current with FAST high and low (30 ms run) | 1.1 / 7.8 | 39.70 / 39.70 |

At +/-300 mV every chopper edge still swings the OTA outputs by about 0.56 V, and the fine loop's gain falls
while FAST is high. The integrator is still ramping when FAST is released (about 3 mV of integrator output
in the last 0.7 ms), and the output then moves by about 130 mV, with no matching step of the integrator.
A run at +300 mV with no tone moved by the same amount, and a run at 5 mV with code 0 did not move at all
(0.13 mV before and after), so the effect belongs to the large code.

**VCM moved when FAST was released.** Chopper-period means of every node of the +300 mV deck at tt, 0.4 ms
before and 1.6 ms after the release (`save all`, no tone), showed the output 122 mV lower, the integrator
output unchanged, and VCM 2.9 mV higher. The FAST fingers drew about 290 nA from VCM through the replica
units, and VCM comes through 10 kohm (PEMCA channel architecture, "Ports"). The coarse DAC moves its units' far plates between VCM
and VSS, so its charge follows VCM: 2.9 mV of 0.7 V is 0.4 % of 300 mV, 1.2 mV at the input. The same deck
with VCM driven through 1 ohm moved by 2.3 mV. The fingers now stay on and are steered, through the replica
while FAST is high and through four dummy units of the replica's size from VCM while it is low, so VCM
carries the same current in both states. VCM now carries the fingers' current, about 290 nA, with FAST low too
(attempt 4); the supply current from VDD does not change, because the fingers draw from VCM.

**Servo runs after the VCM fix.** With the steered fingers and the servo testbench cut to 17 ms, with a
window of one tone period from 3 ms after the release of FAST at 4 ms, `signoff sim signoff/pemca.toml servo`
gave at +300 / -300 mV the first three columns below. With the fine loop still settling at the release at
ff_cold and ff_hot (the settling row reads 5.4 and 5.6 ms there), FAST now stays high for 6 ms, and the run is
19 ms; the same command then gave the last three.

| Corner | Gain (dB), 4 ms | Output DC (uV), 4 ms | OTA input CM (mV), 4 ms | Gain (dB), 6 ms | Output DC (uV), 6 ms | OTA input CM (mV), 6 ms |
|---|---|---|---|---|---|---|
| tt | 39.47 / 39.75 | 9.0 / 17.0 | 713 | 39.52 / 39.79 | 11.5 / 13.7 | 714 |
| ss_cold | 39.97 / 39.36 | 13.5 / 26.2 | 717 | 39.69 / 40.21 | 62.0 / 91.4 | 719 |
| ss_hot | 41.00 / 40.71 | 106.3 / 99.1 | 764 | 40.96 / 40.73 | 101.8 / 103.2 | 766 |
| ff_cold | 39.90 / 39.95 | 50.6 / 42.0 | 699 | 39.89 / 39.95 | 4.6 / 6.6 | 699 |
| ff_hot | 39.78 / 39.76 | 42.7 / 45.2 | 695 | 39.79 / 39.75 | 4.5 / 7.0 | 695 |

The longer FAST meets both rows at tt, ff_cold and ff_hot, and the gain at ss_cold, but the output's DC at
ss_cold grew from 26 to 91 uV; why it grows with the longer FAST was not found.
With the 1 Mohm common-mode hold of the operating point (section "Integrator state of the operating point"),
the CI run of commit c76f428 gave 39.52 / 39.81, 39.28 / 40.10, 40.96 / 40.72, 39.89 / 39.93 and
39.79 / 39.75 dB and 8.2 / 19.9, 208.0 / 184.4, 100.1 / 100.0, 3.0 / 6.3 and 4.5 / 6.9 uV (tt, ss_cold,
ss_hot, ff_cold, ff_hot; +300 / -300 mV): the hold, gone at 1 us, still changed the start of the runs at
ss_cold enough to double its output DC and take its gain at +300 mV out of the row. The servo rows at
ss_cold and ss_hot therefore depend on how the run starts, which points at a slow state in the channel that
FAST does not settle; it was not found.
At ss_hot the OTA inputs' common mode is pumped about 65 mV above VCM during the run and still rising at
its end, and the output holds about 10 mV of DC whose sign follows the code's. The likely cause, not
isolated in these runs, is the chopper edges' spikes through the Rf strings, which conduct exponentially
above GP and hardly at all below it: the pumping that the third round of the plan's design review ties to
the 10 mVpp range (finding 16). A 30 ms run at ss_hot (steered fingers, no bypass) with the one-period
window at its end gave the same (108.9 / 100.9 uV, 40.48 / 41.12 dB), so the short run does not cause it.
Both servo rows stay in `signoff/pending` with these figures until the Rf strings conduct alike for both
signs.

**Integrator amplifier.** Loads were first single 1/40 um PMOS devices, which have no model bin, and then
1/20 um, whose output conductance turns negative under mismatch (one ss_cold sample reached a wrong operating
point at 7 uA). They are now two 2/20 um devices in series a side. The first pair gave a worst offset of
1.17 mV over 10 samples, from 2 % of load mismatch. Doubling the pair and stacking the loads brought it to
0.73 mV. Each chopper edge of the third quad shares Cdsl's charge with the outputs, and with 2 pF on each
output the step onto the summing nodes reached 0.77 V and saturated the pair. 9 pF on each output keeps it
near 40 mV. A replica current of 25 pA left the replica unsaturated at ff_hot (34 mV of VSG), and R_int fell
to 0.64 of its tt value there. Four replica units at about 92 pA each with 64 string units a side fixed it.
Eight FAST fingers pulled VPI to VSS at ss_cold, so FAST uses four, and R_int falls 550 to 720 times in the
block testbench (520 to 680 in the model testbench, with the final common-mode sense) instead of the
planned 1000.

**Settling with FAST high.** The row asks for the output's DC within 1 mV 5 ms after a 300 mV step.
Three attempts with `signoff sim signoff/pemca.toml settle` (tt, ss_cold, ss_hot, ff_cold, ff_hot):

| Attempt | Change | Settling (ms) |
|---|---|---|
| 1 | four FAST fingers, switched at their sources (CI run of cf1f9eb) | 5.4, no value, 5.6, 5.2, 5.6 |
| 2 | fingers steered (VCM fix above), plus an NMOS with FAST on its gate shorting the outer 32 units of each string | 4.8, 5.2, 5.2, 4.0, 4.4 |
| 3 | as 2, the short a PMOS in the VDD well gated by FAST's complement | 5.4, 6.2, 4.2, 5.2, 5.6 |

With the steered fingers alone the same run gave 5.4, 5.8, 4.8, 5.4 and 5.6 ms. The fine loop's residue
after the step, about 150 mV at the output, decays with about 1 ms, and more replica current is not
available at ss_cold. The NMOS short of attempt 2 halved R_int with FAST high (the model testbench at
ss_cold read 28.96 Gohm with FAST low and 26.58 Mohm with it high, 1090 times, FAST margin 79.6 degrees),
but with FAST low the operating point of the noise testbench at ss_cold then failed in gmin and source
stepping, and ngspice ran the .noise on the unconverged node voltages without an error: VCM at 0.45 V,
the integrator's outputs at 1.46 V, and 39.9 nV/rtHz, of which 23.0 from the integrator. The same deck
without the short, or with the PMOS of attempt 3, converged in true gmin stepping (32.7 nV/rtHz). The PMOS,
with 0.7 V of VSG less its body effect, hardly shortened the settling, so the short was removed. In every
attempt the output's chopper-period means carry a bump of about 9 mV near 3.6 ms after the step (tt) that
the integrator follows, and its source in the main path was not found. The row stays in
`signoff/pending`.

**Solver.** The transient testbenches (tone, offset, startup, servo, settle) ask for ngspice's KLU solver.
Run by hand side by side, a 6 ms servo deck at tt took 24 s with KLU, and the same deck with VCM driven
through 1 ohm took 36 s with Sparse; with Sparse and KLU the deck's output after a 120 mV step ended 0.7 mV
apart; the tone deck at ss_cold read
40.02 dB with KLU and 40.11 dB with Sparse. The noise testbenches keep Sparse, because KLU breaks .noise.

**DAC bit 0 slow.** A 0.42 um transmission gate for bit 0 settled in about 70 ns at ss_cold, against about
20 ns for the other groups, because of the narrow-width threshold shift. Its gate is 0.84 um, as for bit 1.

## Real electrodes

**Rf and Rb rectified the chopper edges.** The servo testbench with 51 kohm in parallel with 47 nF on each
electrode (the general test circuit of IEC 60601-2-27, as cited) gave 19.5 dB at tt and +300 mV, with the
integrator at its rail, and the 10 kohm case pumped the OTA inputs' common mode up at 0.6 mV/ms. Every
chopper edge moves Cin Ve (12.5 pC at 300 mV) onto GP and GN, and the electrode sets when it arrives, so the
OTA outputs step for a few microseconds on every edge whatever the DAC's timing. A pseudo-resistor unit
conducts exponentially for one sign of such a step and hardly at all for the other, so Rf and Rb turned the
steps into a one-sided current. The fix opens Rf at the OTA output and Rb at VCM for a window after every
edge (`pemca_blank`, and a minimum transmission gate at each of the four ends in `pemca_cnet`). While they
are open no charge leaves GP and GN, so each edge settles to the state that the charges set. The same
deck at tt with the blanking tied off (run by hand, 10 kohm, +300 mV, FAST 4 ms) read 39.4 dB with the
common mode rising 1.1 mV/ms, and with the blanking 40.2 dB with the common mode moving 0.4 mV across the
window.

**Blanking window.** Each edge starts a ramp, a MIM plate of four units precharged to VDD and discharged by
eight 2/20 um IBIAS diode fingers in series (about 120 nA), and the window lasts until the ramp crosses the
next inverter's threshold. In the first cell a switch connected the sink to the plate at each edge and an
AOI gate combined the clock and the squared ramps; `signoff sim signoff/pemca.toml blank` gave 6.13 to
6.77 us over the corners, opening 4.3 to 10.3 ns before the entering phase. Both left nodes that nothing
drove between edges (Jumps at ss_cold, below), so the sink now runs all the time, the precharge device
overrides it, and a multiplexer of two transmission gates, switched by the clock, passes the squared ramp
of the current phase. The same testbench then gave 7.78 to 8.35 us over the corners, within 0.01 us between
the two edges, opening 4.5 to 10.3 ns before the entering phase crosses VDD/2: longer, because the sink's
nodes no longer share the plate's charge at the edge. Rb and Rf conduct about 92 % of the time, and the
model testbench divides both by that share, which it reads from the same deck. The supply current at tt
read 93.95 uA in the tone testbench (trapezoidal rule), against 93.84 uA with the first cell.

**What the open ends carry.** Node voltages of the servo testbench at tt (10 kohm, +300 mV, every node
saved, run by hand) around the edges at 10.0 and 10.1 ms: the opening switch's channel charge, mostly the
NMOS half's, pulls the open end of the Rf string 57 to 60 mV and that of Rb 24 to 28 mV below the node that
it left. The unit next to each end then recharges it, by about 40 mV for Rf and 25 mV for Rb within the
6.4 us, from the string's inner nodes and from GP. On closing, the end returns to the OTA output or VCM.
With a few fF on each end, that is a fraction of a femtocoulomb per edge, a few pA on average, the same for
GP and GN and the same at code zero, so it moves the common mode by about a millivolt and the output's DC
by nothing that the rows see. Meanwhile the OTA output steps by up to 0.46 V (from 743 to 346 mV and from
705 to 1166 mV) and is back within 25 mV of its final value 3 to 5 us after the edge, inside the window.

**Output DC after FAST with the electrode networks.** The servo testbench now starts the electrode
capacitors, the VCM filter and the integrator near their settled states, so that the run can be short.
`signoff sim signoff/pemca.toml servo --at offset_mv=300 --at electrode=E`, all with the blanking, gave:

| Attempt | Start of the run | FAST (ms) | Output DC, at the input (uV) |
|---|---|---|---|
| 1 | electrode drop from a bench current in the operating point, integrator at zero | 2 | 162 and 206 at tt (10 kohm, 51 kohm with 47 nF) |
| 2 | as 1 | 4 | 59 to 92 at tt, ss_cold, ss_hot and ff_hot with 51 kohm and 47 nF |
| 3 | as 1, integrator started at its estimated settled output | 4 | 45 at tt with 10 kohm, 91 at ff_hot with 51 kohm and 47 nF |
| 4 | as 3, VCM filter started at its settled drop | 4 | 29 and 40 at tt, 48 to 60 at ss_cold, ss_hot and ff_hot |
| 5 | as 4 | 7 | 17.8 and 3.5 at tt, 11.7, 3.1, 12.0 and 15.7 at ss_cold, ss_hot, ff_cold and ff_hot |

Chopper-period means showed why. In the operating point the DAC draws nothing, so VCM started 1.6 mV above
its settled value and fell through the bench's 10 kohm and 100 nF with 1 ms, and the DAC's charge, which
follows VCM, moved the output by up to 60 mV at the start. With that removed the output still approached zero
with about 2 to 3 ms while FAST was high, where the model's FAST crossover predicts about 1 ms, and with
51 kohm in parallel with 47 nF part of that tail is the electrode drop, whose estimate from the corner's MIM
capacitance is 0.3 % off the input impedance that the run measures. FAST is therefore held 7 ms, and the
run is 17 ms. A run without the tone (tt, 10 kohm, FAST 4 ms) drifted no more than its noise after the
release, while the same run with the tone showed a slope of 1 V/s in a fit with a DC and a slope. That
slope is the tone's second harmonic, which leaks into the slope term over one tone period and not into
the DC term.

**Jumps at ss_cold with 10 kohm electrodes.** The servo testbench at every corner and electrode
(`signoff sim signoff/pemca.toml servo`, 20 runs, tree of d685295) met the gain everywhere but at ss_cold
with 10 kohm (43.13 and 43.88 dB at +300 and -300 mV). Half-period values of the OTA outputs there showed
the chopped output jumping to about 150 mV of the wrong sign for one clock period, every 0.6 to 0.8 ms, and
the input common mode stepping by 1 mV; the settle testbench at ss_cold jumped the same way, by 20 to
40 mV in its chopper-period means, and at tt by a few mV. Three attempts on the +300 mV deck at ss_cold,
17 ms each:

| Attempt | Change | Run | Gain (dB) | Output DC (uV) | Jumps |
|---|---|---|---|---|---|
| 1 | five and six MIM units a ramp (windows about 8.5 and 10 us by the ratio of capacitance, not measured) | by hand | 41.46; 39.91 | 37.7; 11.7 | 18 to 71 mV, as before |
| 2 | blanking gate rebuilt (below) | `signoff sim` | 36.29 (32.91 at -300 mV) | 81.0 (40.6) | as before |
| 3 | `reltol=1e-4`; `method=gear`; `method=gear trtol=14`; `xmu=0.3`; `rshunt=1e13` | by hand | 39.82; 39.84; 39.87; 39.84; 32.34 | 3.7; 6.6; 7.9; 9.2; 45.7 | none in the first four; as before with the leak |
| 3 | `method=gear trtol=14`, on the rebuilt gate | `signoff sim` | 39.87 (39.79 at -300 mV) | 6.9 (0.9) | none |

Every node of one run, saved by hand, first pointed at the blanking gate: the series nodes of its AOI
rose to 22 to 23 V in ngspice in the half periods that jumped, and in some that did not, because nothing
drives them while both series devices are off, and the node between the sink and its switch spiked to
10.6 V at one time point of an edge. The rebuilt gate has no such node, and the jumps stayed. Attempt 3
decided it: a tighter tolerance, Gear's method and a damped trapezoidal rule all remove the jumps, while a
leak on every node does not. The jumps were ngspice's trapezoidal rule ringing on the edge steps of a
+/-300 mV input, not the circuit, and the channel testbenches now integrate with Gear (next paragraph).
The runs by hand lacked the start-up file that `signoff` writes for ngspice (`set ngbehavior=hsa`, the
kit's compatibility mode), which moves the figures: the tone testbench at ss_cold read 40.174 dB by hand
and 40.119 dB under `signoff sim`, both with Gear. Only their comparisons with one another stand; the
figures that the rows judge come from `signoff sim` or a CI run.

**Integration method.** With Gear's method at `trtol=14`, `signoff sim signoff/pemca.toml servo settle`
at every corner (tree of this change) met the gain in all 20 servo runs (39.62 to 39.87 dB) and the
common-mode shift (0.65 to 2.45 mV), and the settling at tt, ss_cold, ss_hot and ff_cold (4.4, 4.4, 4.0
and 4.8 ms); the output DC misses in three runs (below) and the settling at ff_hot (5.6 ms). The tone's
gain hardly moves: at ss_cold the model testbench's tone run reads 40.119 dB with Gear against 40.120 dB
for the tone testbench with the trapezoidal rule (`signoff sim`). A 2 ms piece of the tone testbench at tt,
run by hand, took 12570 iterations with Gear at `trtol=14`, against 12434 with the trapezoidal rule and 20127 with
Gear's default tolerance, and by hand Gear at `trtol=14` and at its default gave the same gain within
0.002 dB at tt. The tone, offset, start-up, servo and settle testbenches (and the model testbench, which
runs the tone and offset decks) now use it; the dead-time, blanking and DAC testbenches keep their own
settings. In the CI run of 60536b3 the worst offset of ten samples rose to 6.86 to 7.17 uV over the
corners (4.46 to 4.98 uV in the CI run of d685295), which meets its row and misses its stretch goal; which
of Gear's method and the rebuilt blanking cell moved it was not run apart. `model_gain` at ss_cold reads
0.2995 dB with Gear and the rebuilt blanking cell (0.285 dB before), 0.0005 dB inside its limit. The model binary of that run, rerun by hand with one figure changed
at a time, loses 0.118 dB to the OTA's finite gain (81.5 dB), 0.108 dB to its finite bandwidth
(40.7 MHz), 0.090 dB to the electrodes' 10 kohm and 0.031 dB to the filter, and gives 40.169 dB with all of
them ideal, while the transistors read 40.119 dB against a capacitor ratio of 101.72 (40.15 dB): they
lose less than the model to the same causes, and which effect makes up the difference is not found yet.

**DAC timing.** The far-plate resistors (R C = 460 ns) match the DAC's charge to a 10 kohm electrode, and a
capacitive electrode delivers its charge within tens of nanoseconds. With Rb and Rf blanked the runs decide.
`pemca_cnet` generated with `--match-ns 0` (no resistors), the same servo testbench at tt and +300 mV, FAST
7 ms:

| Far plates | Electrodes | Gain (dB) | Output DC (uV) | Common-mode shift (mV) | Lower OTA output (mV) |
|---|---|---|---|---|---|
| through 460 ns | 10 kohm | 39.94 | 17.8 | 0.95 | 335 |
| through 460 ns | 51 kohm with 47 nF | 39.70 | 3.5 | 2.76 | 128 |
| switched at once | 10 kohm | 39.81 | 43.8 | no value (moved 1.01 mV) | 116 |
| switched at once | 51 kohm with 47 nF | 39.88 | 2.6 | 1.68 | 292 |

Without the resistors the 10 kohm case misses its DC and its common mode still moves, so the resistors stay,
and with them their noise: `signoff sim signoff/pemca.toml noise --corner tt` read 33.17 nV/rtHz with them and
30.53 nV/rtHz without.

**FAST on Rb and Rf, with the blanking.** The FAST of the first servo also raised the current of Rb and Rf 30
times, and lost the fine loop's control at +300 mV (35.4 dB at tt), because the faster Rf conducted the edge
steps. With Rb and Rf blanked it was tried again in a copy of the channel, with 29 fingers of the VPR sink
switched in by FAST in `pemca_bias`. The servo testbench at tt (10 kohm, +300 mV, FAST 7 ms) then gave
39.79 dB, a common-mode shift of 1.0 mV and 35.1 uV of output DC, against 39.94 dB and 17.8 uV with FAST on
R_int alone: the blanking removes the collapse, but the return of Rb and Rf to their slow values at the
release of FAST moves the output's DC. The start from 100 mV below VCM at ss_cold with FAST high for 5 ms
(design review row 4) was started in the same copy and stopped unfinished after 20 minutes, so that it
would not slow the CI run beside it. FAST therefore still acts on R_int alone, and rows 4 and 16 stay
open.

**Simulation time of the blanking.** The blanking pulse ends a few microseconds after every clock edge,
so every transient of the channel resolves a second event in each half period. A 2 ms piece of the tone
testbench at tt, run by hand four times side by side, took 54.8 s of CPU with the blanking, 33.1 s with
`pemca_blank` replaced by constant sources that keep the switches closed, 43.7 s with the cell running but
the switches held closed, and 36.9 s with ideal pulses on the switches. Slower edges on BLK and BLKB (a
5 ms piece, gate lengths of 1 and 2 um in the last stages) saved 7 %. The rebuilt cell (multiplexer, sink always on) takes 13 % fewer iterations than the first in the same
piece (`doc/ci_times.md`, where three attempts on the run time are recorded). The whole CI run grows
accordingly, and the faults check no longer reruns the servo or the model testbench: the DAC fault
is caught by one step of the DAC alone and the feedback-capacitor fault by the capacitor ratio of the
held-node deck.

## Signal range

**Where a 10 mVpp tone lost its gain.** A 10 mVpp tone swings each OTA output 250 mV each way in the
chopped domain. `signoff sim signoff/pemca.toml servo --corner tt --at vpp_mv=10 --at offset_mv=300 --at
electrode=0` gave 37.63 dB, with the OTA input common mode 62 mV above its reference and still moving 62.8
mV across the window, and the lower OTA output down to 313 mV. Copies of that run folder were run by hand
with signoff's start-up file and one part idealised at a time:

| Corner | Rf | CMFB sense | Gain (dB) | Input common mode |
|---|---|---|---|---|
| tt | units, gate at VPR | pairs | 37.63 | moving 62.8 mV |
| tt | linear 400 Mohm a unit | pairs | 39.57 | 0.62 mV shift |
| tt | units, gate at VPR | ideal mean of the outputs | 39.35 | moving 48.9 mV |
| tt | linear 400 Mohm a unit | ideal mean of the outputs | 39.68 | 1.75 mV shift |
| ss_cold | gate bootstrapped (below) | pairs | 38.92 | moving 1.70 mV |
| ss_cold | gate bootstrapped | ideal mean of the outputs | 39.70 | 1.97 mV shift |

Rf's rectification cost most of the gain at tt, and the blind common-mode loop the rest. At ss_cold,
where the output common mode sits 44 mV above VCM and so takes most of the sense pairs' linear range, the
common-mode loop costs 0.8 dB on its own.

**Rf with bootstrapped gates.** In a copy of `pemca_cnet` each pair of Rf units takes its gate from its
shared source and well node through a 4 x 4 um MIM capacitor (about 35 fF), and a back-to-back pair of
diode-connected 0.42/0.5 um PMOS holds the gate at VPR at DC (0.5 to 2 Tohm near zero volts over the corners). Under the chopped swing
each unit keeps the replica's gate-source voltage, so the string conducts alike for both signs, and at DC
each unit keeps the replica's value. A by-hand sweep of one string (bias block for VPR, one end at VCM):

| Across the string | tt, gate at VPR | tt, gate bootstrapped | ss_cold, gate at VPR | ss_cold, bootstrapped |
|---|---|---|---|---|
| +250 mV | 2639 pA | 50.0 pA | 4713 pA | 38.7 pA |
| -250 mV | 8.1 pA | 50.0 pA | 5.7 pA | 38.7 pA |
| small-signal value | 4.686 Gohm | 4.700 Gohm | 5.905 Gohm | 5.929 Gohm |

Driven alone with a +/-250 mV, 5 kHz square wave and the blanking switch, the string put 193 pA of mean
current into GP at tt with the gate at VPR and 0.30 pA bootstrapped. The other candidates were rejected
from their values: a Harrison pair (gate and well at the shared node) measured 3.54 Tohm at tt and 12.2
Tohm at ss_cold for six pairs, which would multiply the OTA's own offset some 10,000 times at its output,
and a 6/0.18 Harrison pair as the hold spans 588 Gohm at tt to 0.5 Gohm at ff_hot, too little for the gate
to follow at 5 kHz there.

**Gain lost to Rf's droop.** With the gate at VPR, each unit's gate capacitance shunted the string's inner
nodes to an AC ground, so at 5 kHz the string passed less current than its DC value gives (an effective
13.7 Gohm at +/-25 mV at tt against 4.69 Gohm at DC). Bootstrapped, it passes nearly its DC value
(7.4 Gohm effective), so the droop of the chopped square wave through Cfb deepens and the tone testbench
lost 0.14 dB at tt, 0.21 dB at ss_cold and 0.05 dB at ff_hot (39.86, 39.91 and 39.76 dB). The model
testbench, which uses the DC value, now reads 0.148 dB of model error at ss_cold against 0.2995 before: the
string's AC value is likely much of the unexplained deficit of the model (design review row 41), which was
not run apart. A string of 24
units (1 + Rf/Rb = 25) gave 39.97 dB at ss_cold in the tone testbench and 39.46 dB in the servo testbench at
ss_hot with 51 kohm in parallel with 47 nF at -300 mV (39.47 dB with 12 units), but those runs carried the
first gate reset below, which was later replaced, so they are no clean comparison. The string stays at 12
units, with which every other run here was made.

**Power-up of the bootstrapped gates.** After a supply ramp each gate starts a few hundred millivolts from
VPR (+231 mV above its source for the pair at the output at tt, where it must sit about 250 mV below), and
the hold removed only 74 mV of that in 12 ms, so the pair stayed open for well over 100 ms. The start-up
row still held, because Rb sets the common mode. FAST now resets every gate to VPR through a minimum PMOS
whose well is at VPR. A first reset through an NMOS to VPR broke the model testbench's held-node runs
(Rf read 63 Mohm), because ngspice's gmin across the NMOS junctions pulled each gate toward VSS through
1 Tohm against the hold's 0.5 to 2 Tohm. With the PMOS the junctions lean toward VPR, and the model
testbench at ss_cold read Rf 5.67 Gohm and 0.148 dB of model error.

**Common-mode sense over the whole swing.** In a copy of the OTA a PMOS pair, whose common source follows the
lower of the two outputs, and an NMOS pair, whose common source follows the higher, feed the two comparator
pairs. Two equal 2 Mohm res_high_po resistors (each with 0.45 pF across it) average the two common sources,
so the differential swing cancels, and a replica with its gates at VCM gives the reference. Each half keeps
its headroom at 1.62 V because it follows only the half of the swing nearest its own rail. The folding
sinks became 31 fingers of 4/20 um biased from two VBP fingers, so that they track the tail and the loads
(the control current needed at the operating point went from 1.67 to 2.57 uA over the corners to 2.00 to
2.18 uA), and the VBNC self-cascode sets the folding node about 80 mV lower. `signoff sim` of the loop
testbench on that copy gave the cascodes' room (Vds less vdsat) as 325 to 414 mV downward and 522 to 933 mV
upward at the operating point over the corners, 305.6 mV downward at worst over 10 mismatch samples at
ss_hot, the output common mode within 680 to 760 mV and `pm_cm` of at least 69.25 degrees over the samples,
and the noise testbench 35.72 and 36.45 nV/rtHz at ss_hot and ff_hot. A .dc sweep of a second OTA whose
outputs are forced to +/-0.6 V differential kept 99.2 to 100 % of the common-mode transconductance, where
the two plain sense pairs kept 4 to 6 %. The 10 mVpp servo run at tt on +300 mV read 39.52 dB with this
OTA and the old Rf. Tried and dropped on the way:

| Attempt | Result |
|---|---|
| capacitive averaging with 2 x 20 or 2 x 40 Mohm of res_high_po to the averaged node | the resistors load outputs of about 25 Mohm, 73.9 and 76.3 dB of open-loop gain |
| self-biased back-to-back pseudo-resistors as that path | 15 fA at ss_cold to 9 pA at ff_hot at 30 mV, a 600 times spread |
| degenerated PMOS sense pairs | 0.705 V of gate-source voltage at ss_cold puts the source above 1.62 V for a gate at 1.0 V |
| a 256/8 NMOS cascode | 14 mV less vdsat, but more gds and about 1 dB less gain |
| control sinks at L=4 | `pm_cm` 73 degrees, but their flicker noise doubled (37.10 and 37.97 nV/rtHz at ss_hot and ff_hot) |

**Both together, and why they are not in the blocks yet.** With the bootstrapped Rf and an earlier cut of the
new OTA (control sinks at L=4) in one copy of the channel (`signoff sim`, one corner each): the noise
testbench read 37.94 nV/rtHz at ff_hot, the model testbench at ss_cold read the tone at 39.76 dB with 0.017 dB
of model error, and the start-up testbench at ss_cold gave no value, because the input common mode still
moved -1.37 mV in the last 10 ms of the 70 ms record. Which of the two changes keeps the common mode moving
was not run apart. The locked `startup_cm` row would fail, so neither change is in the blocks, and the
range, room and CMFB range rows wait for them.
