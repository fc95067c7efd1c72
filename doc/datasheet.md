# PEMCA channel datasheet

PEMCA is one channel of a wearable ECG front end on SKY130. It is a chopper-stabilised, capacitively
coupled amplifier with a fixed gain of 40 dB (100) from its electrode inputs to a differential output
that is low-pass filtered for an ADC. The input chopper moves the electrode signal to 5 kHz, a fully
differential folded-cascode OTA with capacitive feedback (Cin/Cfb = 202/2 MIM units) amplifies it, the
output chopper brings it back to baseband, and two RC sections remove the OTA's offset, its flicker noise and
the chopper ripple, which the output chopper leaves at 5 kHz and its odd harmonics. A non-overlapping clock
generator of cross-coupled NAND gates, whose dead time is set by long-channel NMOS delay chains, drives both
choppers from the 5 kHz clock pin.

An electrode offset servo cancels the DC between the electrodes ahead of the OTA: a coarse capacitor DAC in
steps of 10.4 mV, set by a sign and magnitude code on pins, and a fine integrating loop that holds the
output's DC near zero. You supply the chopper clock, a 1 uA bias current and the 0.7 V common-mode reference,
hold FAST high after power-up or electrode contact, and set the code from the output's DC as described under
"Electrode offset servo".

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | static enable, high is on; low stops the bias and every current of the OTA |
| CLK | in | 5 kHz chopper clock, 50 % duty, high is phase 1 |
| IBIAS | in | 1.0 uA sunk by the channel |
| VCM | in | 0.7 V common-mode reference for the inputs and the outputs |
| INP, INN | in | electrode inputs |
| OUTP, OUTN | out | OUTP - OUTN = +100 (INP - INN), low-pass filtered, for a 2 pF ADC input each |
| FAST | in | static, high after power-up or electrode contact, speeds up the fine servo loop 530 to 690 times |
| CSIGN | in | static, sign of the coarse DAC code, high for INP above INN |
| C4 to C0 | in | static, magnitude of the coarse DAC code, C4 the MSB |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| clock | 5 kHz, 0 to VDD, 5 ns edges, 1 kohm source |
| bias current | 1.0 uA into IBIAS from an ideal source, as the testbenches drive it. At ss_cold the pin must rise above VDD to sink it, so a source tied to VDD gives less current there |
| common-mode reference | 0.7 V through 10 kohm, 100 nF to VSS, settled before VDD rises, and the electrodes' common mode with it |
| electrodes | 10 kohm each, common mode at VCM; the servo rows also run with 51 kohm in parallel with 47 nF |
| load | 2 pF on each output |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C), ff_cold (1.98 V, 0 C) and
ff_hot (1.98 V, 70 C). Slow transistors go with high poly resistance and MIM capacitance, and fast ones with
low.

## Results

Every figure below is a simulation. "Extracted core" means that the drawn clock generator and both chopper
quads are extracted from their layouts and the other four blocks are simulated from their schematics with
estimated wire loads. "Model" means the real-number model of `doc/model.md`. Each figure comes from
the CI run of commit 60536b3 (`signoff run signoff/pemca.toml` in `.ci/run` on a clean clone), with the
testbench named in the table; its servo, settling, blanking, gain and model figures equal those of
`signoff sim signoff/pemca.toml BENCH` on the same tree. Since the CI run of d685295 the blanking cell was
rebuilt and the channel's transient testbenches integrate with Gear's method (`doc/design_notes.md`,
"Integration method"). The offset gives the worst of
ten fixed-seed mismatch samples. The noise is
a .noise estimate with the clock held in phase 1, folded from 5 kHz and its odd harmonics up to the 15th
into 0.5 to 150 Hz, because ngspice has no periodic noise analysis. `signoff run signoff/pemca.toml`
judges the same rows in CI.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Testbench | Netlist |
|---|---|---|---|---|---|---|---|---|
| gain at 100 Hz (dB) | 39.5 to 40.5 | 40.00 | 40.12 | 40.05 | 39.90 | 39.81 | tone | extracted core |
| model against transistors (dB) | 0.3 or less | 0.131 | 0.2995 | 0.221 | 0.015 | 0.089 | model | model and extracted core |
| input noise, 0.5 to 150 Hz (nV/rtHz) | 40 or less | 33.2 | 32.6 | 35.5 | 32.0 | 35.7 | noise | extracted core |
| of it, the servo integrator at baseband (nV/rtHz) |  | 8.1 | 6.6 | 7.9 | 8.5 | 10.9 | noise | extracted core |
| residual offset, worst of 10 samples (uV) | 20 or less | 7.05 | 6.96 | 7.17 | 6.94 | 6.86 | offset | extracted core |
| dead time, phase 1 to 2 (ns) | 3 to 12 | 6.79 | 9.64 | 10.63 | 4.57 | 5.23 | deadtime | extracted core |
| dead time, phase 2 to 1 (ns) | 3 to 12 | 6.80 | 9.65 | 10.65 | 4.57 | 5.24 | deadtime | extracted core |
| differential phase margin (deg) | 60 or more | 137.7 | 141.5 | 139.4 | 137.2 | 135.9 | loop | extracted core |
| same, shorted electrodes / leads off (deg) | 60 or more | 114.2 / 92.8 | 114.9 / 88.1 | 113.9 / 87.8 | 117.2 / 100.1 | 117.8 / 101.8 | loop | extracted core |
| common-mode phase margin (deg) | 60 or more | 75.6 | 77.6 | 77.6 | 74.0 | 77.0 | loop | extracted core |
| input common-mode error after start-up (mV) | 10 or less | 4.06 | 3.97 | 3.44 | 4.53 | 3.63 | startup | extracted core |
| supply current (uA) | 120 or less, tt | 94.0 | 94.7 | 94.8 | 93.0 | 93.3 | tone | extracted core |
| gain on +300 / -300 mV, 10 kohm (dB) | 39.5 to 40.5 | 39.85 / 39.82 | 39.87 / 39.79 | 39.78 / 39.77 | 39.80 / 39.78 | 39.74 / 39.71 | servo | extracted core |
| output DC after FAST at the input, 10 kohm (uV) | 20 or less | 3.3 / 0.1 | 6.9 / 0.9 | 1.5 / 3.1 | 2.3 / 0.4 | 1.7 / 0.6 | servo | extracted core |
| input common-mode shift, 10 kohm (mV) | 10 or less | 1.02 / 1.06 | 0.72 / 0.74 | 0.65 / 0.76 | 1.29 / 1.27 | 1.39 / 1.38 | servo | extracted core |
| electrode current at +300 / -300 mV, 10 kohm (nA) |  | 121.7 / 121.8 | 140.2 / 140.5 | 140.6 / 140.7 | 106.2 / 106.2 | 106.2 / 106.2 | servo | extracted core |
| lower OTA output, minimum, 10 kohm (mV) |  | 332 / 330 | 338 / 338 | 256 / 255 | 329 / 329 | 425 / 426 | servo | extracted core |
| gain on +300 / -300 mV, 51 kohm with 47 nF (dB) | 39.5 to 40.5 | 39.71 / 39.63 | 39.70 / 39.69 | 39.66 / 39.62 | 39.71 / 39.71 | 39.62 / 39.62 | servo | extracted core |
| output DC after FAST at the input, 51 kohm with 47 nF (uV) | 20 or less | 12.8 / 19.1 | 17.7 / 21.4 | 9.5 / 19.3 | 16.4 / 22.2 | 17.8 / 23.1 | servo | extracted core |
| input common-mode shift, 51 kohm with 47 nF (mV) | 10 or less | 2.26 / 2.34 | 1.85 / 1.91 | 1.77 / 2.13 | 2.18 / 2.27 | 2.45 / 2.43 | servo | extracted core |
| electrode current at +300 / -300 mV, 51 kohm with 47 nF (nA) |  | 119.5 / 119.9 | 135.3 / 135.6 | 135.0 / 135.2 | 104.7 / 104.7 | 104.9 / 104.7 | servo | extracted core |
| lower OTA output, minimum, 51 kohm with 47 nF (mV) |  | 128 / 128 | 132 / 132 | 161 / 162 | 114 / 114 | 148 / 149 | servo | extracted core |
| settling after a 300 mV step, FAST high (ms) | 5 or less | 4.4 | 4.4 | 4.0 | 4.8 | 5.6 | settle | extracted core |
| fine loop phase margin, FAST low / high (deg) | 60 or more | 90.0 / 82.6 | 90.0 / 84.0 | 90.0 / 81.6 | 90.0 / 84.2 | 90.0 / 83.3 | model | model, block figures of the schematic |
| fine loop high-pass corner (Hz) | 0.5 or less | 0.260 | 0.200 | 0.232 | 0.290 | 0.381 | model | model, block figures of the schematic |
| blanking window, rising / falling edge (us) | 4 to 10 | 8.13 / 8.13 | 8.34 / 8.35 | 8.35 / 8.36 | 7.78 / 7.77 | 8.06 / 8.06 | blank | extracted core |
| blanking lead on the entering phase, rising / falling (ns) | 1 or more | 6.6 / 6.5 | 9.4 / 9.5 | 10.3 / 10.3 | 4.7 / 4.5 | 5.1 / 5.4 | blank | extracted core |
| one DAC step, signed (mV) | 10.0 to 10.8 | 10.396 | 10.396 | 10.396 | 10.396 | 10.396 | dac | extracted core |

The model testbench runs the transistor tone, noise, offset and dead-time testbenches itself at each corner
(the same decks as the tone, noise, offset and deadtime testbenches, with nominal devices for its offset),
so those rows name it. The loop testbench runs with electrodes of 10 kohm, 1 mohm and 1 Gohm at each
corner. The
stretch goal on offset (5 uV or less) is missed at every corner (6.86 to 7.17 uV; 4.46 to 4.98 uV in the CI
run of d685295, before Gear's method and the rebuilt blanking cell), and the one on noise (30 nV/rtHz or less) is
missed at every corner.

## Model

`model/pemca_channel.sv` is a real-number SystemVerilog model of the channel for chip-level simulation in
Verilator, described in `doc/model.md`. It takes the OTA's open-loop gain and unity-gain frequency, the
capacitors, the pseudo-resistors, the input switch, the low-pass sections, the dead time, the noise density
and the signed residual offset of the corner as required parameters. The model testbench of sign-off
measures all of them on the transistors at each corner and runs the model's tone, and it compares the
model's gain with the transistor tone's, which it never passes to the model. With the servo it also takes
the DAC step, Cdsl, R_int with FAST low and high, C_int and the integrator amplifier's gain and offset,
whose figures are in the section on the servo and in `doc/servo.md`. The table below was recorded before
the servo was added. In the CI run of commit cf1f9eb the same figures agree with it within 0.03 pF for the
rest of the OTA input node, which now leaves out the 95 DAC and fine units, and to the digits shown for the
others.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OTA open-loop gain (dB) | 80.7 | 81.5 | 81.3 | 79.2 | 78.1 |
| OTA unity-gain frequency, single-pole fit (MHz) | 44.6 | 40.8 | 39.0 | 49.6 | 45.6 |
| Cin (pF) | 41.62 | 47.28 | 47.28 | 36.35 | 36.35 |
| Cfb, chopped (fF) | 408.3 | 464.8 | 464.2 | 356.3 | 355.2 |
| Cin/Cfb | 101.94 | 101.72 | 101.85 | 102.02 | 102.33 |
| rest of the OTA input node (pF) | 6.88 | 6.72 | 6.98 | 6.83 | 7.07 |
| Rb (Mohm) | 385 | 433 | 369 | 406 | 305 |
| Rf (Gohm) | 4.62 | 5.19 | 4.43 | 4.87 | 3.66 |
| input switch (ohm) | 253 | 1012 | 818 | 101 | 165 |
| low-pass sections, R (Mohm) and C (pF) a side | 1.00, 41.1 | 1.10, 46.1 | 1.14, 46.1 | 0.85, 36.3 | 0.88, 36.3 |

Cfb is the feedback transcapacitance at 5 kHz and its odd harmonics, weighted by 1/n^2 as the output
chopper weights them. The distributed gate capacitance of the Rf string lowers it by about 1 % below
two units, so the ratio reads above 101. The model testbench takes 106 to 120 s of CPU time a corner,
with other runs sharing the cores.

## Input range

The records of this section were made before the electrode offset servo was added and have not been rerun
with it. `make datasheet-records` now runs them with the servo in place and the code computed from the
offset.

The feedback pseudo-resistor strings conduct exponentially while an output is above its OTA input and pass
only about I0/12 while it is below, so a large chopped output swing pumps the OTA inputs upward and the
gain falls. The runs below use the tone testbench with a set amplitude and a DC differential offset at the
electrodes (`make datasheet-records`, extracted core, records in `doc/records/datasheet/`).

| Corner | Tone (mVpp) | Gain (dB) | OTA input common mode (mV) | Shift from 1 mVpp (mV) |
|---|---|---|---|---|
| tt | 1 | 39.93 | 702.4 | 0 |
| tt | 5 | 39.88 | 718.5 | +16.1 |
| tt | 10 | 37.49 | 760.3 | +57.9 |
| ss_cold | 1 | 39.95 | 707.0 | 0 |
| ss_cold | 5 | 39.44 | 733.9 | +26.9 |
| ss_cold | 10 | 36.78 | 769.6 | +62.6 |

The gain holds within 0.05 dB up to 5 mVpp at tt, but at ss_cold a 5 mVpp tone already costs 0.5 dB and
leaves the gain just below 39.5 dB. ECG signals at the electrodes stay near 1 mVpp.

| Corner | Electrode offset (mV) | Gain (dB) | Output DC (mV) | OTA input common mode (mV) |
|---|---|---|---|---|
| tt | 0.5 | 39.94 | 49.8 | 703.4 |
| tt | 1 | 39.98 | 99.7 | 706.5 |
| tt | 2 | 39.57 | 198.0 | 723.2 |
| tt | 3 | 35.10 | 274.8 | 750.0 |
| tt | 5 | 20.12 | 326.2 | 784.0 |
| ss_cold | 0.5 | 39.95 | 50.0 | 709.0 |
| ss_cold | 1 | 39.90 | 99.7 | 715.1 |
| ss_cold | 2 | 37.91 | 190.5 | 740.0 |
| ss_cold | 3 | 32.56 | 253.2 | 763.7 |
| ss_cold | 5 | 29.08 | 325.8 | 789.5 |

The runs at 10 mV are in the records as well.

The channel passes DC, so a DC offset between the electrodes appears at the output 100 times larger and is
chopped at the OTA output like the signal. The largest electrode offset that keeps the gain at 100 Hz within
39.5 to 40.5 dB is 2 mV at tt and 1 mV at ss_cold, on the list of 0.5, 1, 2, 3, 5 and 10 mV. Electrodes on skin can differ by far more than that, so a channel for
such electrodes needs the DC servo loop that the specification leaves to later work.

## Electrode offset servo

The servo removes the DC between the electrodes ahead of the OTA, so the OTA and its feedback network see
only the signal. The coarse DAC switches 3 x 2^k MIM units a side for bit k between VCM and VSS on the
chopper edges, which cancels 3 VCM/202 = 10.4 mV of electrode offset a step at every corner, up to 31 steps
(322 mV). The fine loop integrates the filtered output and cancels the rest through two MIM units a side,
so the output's DC settles at the input offset of its amplifier. Its range is the integrator's output swing
over Cin/Cdsl: 0.63 V a side, 1.26 V differential, or +/-12.5 mV at the electrodes around any code
(`signoff sim benches/records.toml dsl`, schematic). Block details are in `doc/servo.md`.

### Setting the code

Your controller picks the code from the output's DC, which is 100 times the electrode offset that the code
leaves. A successive approximation works as follows:

1. After power-up or electrode contact, hold FAST low and set the code to zero.
2. Set CSIGN from the sign of the output's DC (high for a positive OUTP - OUTN).
3. For each bit from C4 to C0, set the bit, wait 2 ms, and clear it again if the output's DC has changed
   sign. Read the DC as the mean over whole chopper periods.
4. Raise FAST for at least 10 ms, then release it.

Near full scale a reading can take the wrong sign, because the railed outputs at code zero pump the OTA
inputs up and they are still high while the lower bits are tried. At +300 mV through 10 kohm at tt the
sequence clears C2 wrongly and ends one code short, outside the fine loop's range, and the gain stays far
below 40 dB. With FAST low the fine loop moves the output's DC by about 2 % in the 10 ms of the search.

### FAST

FAST lowers R_int 530 to 690 times, which takes the fine loop's crossover from 0.20 to 0.38 Hz up to 109 to 191 Hz. It
does not change Rb or Rf, and the channel draws the same current from VCM with FAST high and low, because the
coarse DAC's charge follows VCM. The servo testbench starts the electrode capacitors at their settled drop
and the integrator at its settled output, so its 7 ms of FAST hold only for electrodes that have already
settled. From electrode contact through 51 kohm with 47 nF, at -300 mV at tt, 7 ms of FAST leave the
output's DC far above 20 uV at the input and the gain below 39.5 dB, so hold FAST longer there.
Releasing FAST while a signal is present freezes the part of the signal that the fast loop was tracking as
DC at the output, which the slow loop then removes with its time constant of about 0.6 s, so release FAST
with the electrodes quiet where you can.

### Electrodes

The servo rows run with two electrode models on each input: 10 kohm, and 51 kohm in parallel with 47 nF,
the general test circuit of IEC 60601-2-27 (electrocardiographic monitoring equipment, as cited). On every
chopper edge the electrodes move Cin Ve onto the OTA inputs and the DAC moves its own charge against it.
The two arrive at different times, so the OTA outputs step on every edge, by 0.3 to 0.5 V with 10 kohm and
to within 0.11 to 0.16 V of VSS with the capacitive electrode (the lower OTA output's minimum below), and
settle within 3 to 5 us. `pemca_blank` opens Rf and Rb for 7.8 to 8.4 us after each edge, so the steps move no
charge through them (`doc/servo.md`).

The input is a switched capacitance, 1/(2 f Cin) or about 2.4 Mohm differential at tt, and the electrodes
carry the edge charge as a direct current of 2 f Cin Ve each, 126 nA at +300 mV at tt (table below). A
capacitive electrode keeps the mean drop of that current, 6.2 mV across 51 kohm at tt, so pick the code
for the offset that reaches the pins, Ve Zin/(Zin + 2 Re), as the testbench does. Through an electrode
whose resistance changes, the same current is a signal of about 0.13 mV for each kohm of change at
300 mV.

The code's units switch between VCM and VSS, so VCM's own low-frequency noise reaches the input in
proportion to the code: 3 n/202 of it at code n, 0.46 at code 31. The channel's noise row leaves room for
sqrt(40^2 - 35.7^2) = 18 nV/rtHz at the input at ff_hot, so the full code tolerates about 39 nV/rtHz of
VCM noise from 0.5 to 150 Hz; the bench's VCM (0.7 V through 10 kohm and 100 nF) is far quieter.

The rows of the servo, over the corners, are simulations of the channel with the extracted core,
from the CI run of commit 60536b3 (Gear integration, the rebuilt blanking cell), except the margins and the
corner, which come from the block figures that the model testbench measures from the
schematic of the servo blocks. Every run of the servo testbench starts from a settled state, because its
bench sources hold the electrode capacitors at their mean drop and the integrator at its estimated settled
output until 1 us, which a chip cannot do (see "FAST"). The lower OTA output's minimum is taken
over the window, so it includes the step on every edge, and the electrode current is the mean over whole
chopper periods.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Testbench | Netlist |
|---|---|---|---|---|---|---|---|---|
| gain on +300 / -300 mV, 10 kohm (dB) | 39.5 to 40.5 | 39.85 / 39.82 | 39.87 / 39.79 | 39.78 / 39.77 | 39.80 / 39.78 | 39.74 / 39.71 | servo | extracted core |
| output DC after FAST at the input, 10 kohm (uV) | 20 or less | 3.3 / 0.1 | 6.9 / 0.9 | 1.5 / 3.1 | 2.3 / 0.4 | 1.7 / 0.6 | servo | extracted core |
| input common-mode shift, 10 kohm (mV) | 10 or less | 1.02 / 1.06 | 0.72 / 0.74 | 0.65 / 0.76 | 1.29 / 1.27 | 1.39 / 1.38 | servo | extracted core |
| electrode current at +300 / -300 mV, 10 kohm (nA) |  | 121.7 / 121.8 | 140.2 / 140.5 | 140.6 / 140.7 | 106.2 / 106.2 | 106.2 / 106.2 | servo | extracted core |
| lower OTA output, minimum, 10 kohm (mV) |  | 332 / 330 | 338 / 338 | 256 / 255 | 329 / 329 | 425 / 426 | servo | extracted core |
| gain on +300 / -300 mV, 51 kohm with 47 nF (dB) | 39.5 to 40.5 | 39.71 / 39.63 | 39.70 / 39.69 | 39.66 / 39.62 | 39.71 / 39.71 | 39.62 / 39.62 | servo | extracted core |
| output DC after FAST at the input, 51 kohm with 47 nF (uV) | 20 or less | 12.8 / 19.1 | 17.7 / 21.4 | 9.5 / 19.3 | 16.4 / 22.2 | 17.8 / 23.1 | servo | extracted core |
| input common-mode shift, 51 kohm with 47 nF (mV) | 10 or less | 2.26 / 2.34 | 1.85 / 1.91 | 1.77 / 2.13 | 2.18 / 2.27 | 2.45 / 2.43 | servo | extracted core |
| electrode current at +300 / -300 mV, 51 kohm with 47 nF (nA) |  | 119.5 / 119.9 | 135.3 / 135.6 | 135.0 / 135.2 | 104.7 / 104.7 | 104.9 / 104.7 | servo | extracted core |
| lower OTA output, minimum, 51 kohm with 47 nF (mV) |  | 128 / 128 | 132 / 132 | 161 / 162 | 114 / 114 | 148 / 149 | servo | extracted core |
| settling after a 300 mV step, FAST high (ms) | 5 or less | 4.4 | 4.4 | 4.0 | 4.8 | 5.6 | settle | extracted core |
| fine loop phase margin, FAST low / high (deg) | 60 or more | 90.0 / 82.6 | 90.0 / 84.0 | 90.0 / 81.6 | 90.0 / 84.2 | 90.0 / 83.3 | model | model, block figures of the schematic |
| fine loop high-pass corner (Hz) | 0.5 or less | 0.260 | 0.200 | 0.232 | 0.290 | 0.381 | model | model, block figures of the schematic |
| blanking window, rising / falling edge (us) | 4 to 10 | 8.13 / 8.13 | 8.34 / 8.35 | 8.35 / 8.36 | 7.78 / 7.77 | 8.06 / 8.06 | blank | extracted core |
| blanking lead on the entering phase, rising / falling (ns) | 1 or more | 6.6 / 6.5 | 9.4 / 9.5 | 10.3 / 10.3 | 4.7 / 4.5 | 5.1 / 5.4 | blank | extracted core |
| one DAC step, signed (mV) | 10.0 to 10.8 | 10.396 | 10.396 | 10.396 | 10.396 | 10.396 | dac | extracted core |

The gain and the common-mode shift hold in all 20 runs. The output's DC misses by 1.4 to 3.1 uV at
-300 mV with the capacitive electrode at ss_cold, ff_cold and ff_hot, and the settling with FAST high
takes 5.6 ms at ff_hot; these stand open in `signoff/pending`, and `doc/design_notes.md` records the
attempts. The servo and settle testbenches integrate with Gear's method: with the trapezoidal rule the
chopped output of the +/-300 mV runs jumped for whole clock periods at ss_cold, which tighter tolerances
showed to be the integration, not the channel (design notes, "Jumps at ss_cold").

`make servo-records` runs the model's long records of the fine loop at tt and ss_cold into
`doc/records/servo/`, with the parameters that the model testbench measures at the corner (model, from the
schematic of the servo blocks, run on this design outside CI):

| Figure | tt | ss_cold |
|---|---|---|
| gain at 0.5 Hz against 100 Hz (dB) | -1.01 | -0.61 |
| gain at 150 Hz against 100 Hz (dB) | -0.05 | -0.05 |
| output DC within 1 mV after a 300 mV step, code 29, FAST high for 5 ms (ms) | 392 | 1709 |
| the same with FAST low (ms) | 3491 | not settled within 4 s |

![Output DC after a 300 mV electrode step](servo_step.png)

In the model, 5 ms of FAST after a 300 mV step leave 1.5 mV at tt and 7 mV at ss_cold at the output, which
the slow loop then removes, so hold FAST longer after a large step. The record without FAST at ss_cold was
still moving 2.1 mV in its last 0.4 s and failed its own check, which the record keeps.

## Noise budget

The budget splits the input-referred estimate across the blocks, in nV/rtHz. It is a .noise estimate around
the chopper frequency and its folded odd harmonics, with the clock held in phase 1, plus the servo
integrator's baseband noise. The spectrum of every noisy device is grouped, referred to the input with the
channel's own gain and folded, and the folded groups add up to their total as powers within 1 %.

| Group | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OTA and bias | 22.2 (45 %) | 22.2 (47 %) | 23.0 (42 %) | 22.0 (47 %) | 23.3 (42 %) |
| chopper switches, input and output quads | 2.66 (0.6 %) | 4.98 (2 %) | 5.09 (2 %) | 1.54 (0.2 %) | 2.29 (0.4 %) |
| capacitor array: Rb, Rf and the far-plate resistors | 14.4 (19 %) | 14.1 (19 %) | 16.2 (21 %) | 13.0 (17 %) | 15.4 (19 %) |
| electrodes, 2 x 10 kohm | 18.0 (29 %) | 17.1 (28 %) | 19.2 (29 %) | 17.1 (29 %) | 19.2 (29 %) |
| low-pass filter | 0.51 (0.0 %) | 0.46 (0.0 %) | 0.52 (0.0 %) | 0.51 (0.0 %) | 0.60 (0.0 %) |
| servo at the chopper frequency: DAC, integrator, third quad | 1.73 (0.3 %) | 2.36 (0.5 %) | 2.53 (0.5 %) | 1.44 (0.2 %) | 1.80 (0.3 %) |
| servo integrator at baseband, through Cdsl/Cin | 8.10 (6 %) | 6.57 (4 %) | 7.98 (5 %) | 8.46 (7 %) | 10.9 (9 %) |
| total | 33.2 | 32.6 | 35.5 | 32.0 | 35.8 |

The shares are of the total noise power (`make datasheet-records`, extracted core, records in
`doc/records/datasheet/`, with the servo in place). The OTA's share grew with the servo, because the 95 DAC
and fine units on each OTA input raise its noise factor. The far-plate resistors that match the DAC's
charging to the electrodes' add about 12 nV/rtHz in the array's group: each group's resistor noise reaches GP
through its own units. The integrator's own noise reaches the input at baseband through Cdsl/Cin, and is read
from a separate .noise run of the integrator, not folded. A run with the electrodes made noiseless drops the
total by exactly the electrode group at tt.

The low-pass filter's own noise is shown as a group here, although the specification's estimate leaves it
out.

## Area

The clock generator and the two chopper quads are drawn. Their areas come from
`signoff run signoff/pemca_core.toml`. The other blocks are not drawn yet, and their figures are the sum of
their device areas from the schematics (`python3 scripts/area_estimate.py`): gate and diffusion areas of the
transistors, capacitor plates and resistor bodies, without spacing, wells or routing. A drawn block will be
larger.

| Block | Instances | Area (um2) | Source |
|---|---|---|---|
| `pemca_clkgen` | 1 | 381 | drawn |
| `pemca_chop` | 2 | 2 x 202 | drawn |
| `pemca_cnet` | 1 | 40,919 | device area, estimated |
| `pemca_ota` | 1 | 20,041 | device area, estimated |
| `pemca_lpf` | 1 | 26,024 | device area, estimated |
| `pemca_bias` | 1 | 6,074 | device area, estimated |
| total | | 93,843 | drawn core and estimated device area |

The MIM capacitors of `pemca_cnet` and `pemca_lpf` make up most of the area.

## Curves

`make datasheet-plots` runs the testbenches behind the first three curves and draws them with
`scripts/plot_datasheet.py`. `make model-record` makes the fourth, and `make layout-png` the layouts.

![Differential output of a 1 mVpp tone at tt](datasheet_tone.png)

The differential output of a 1 mVpp, 100 Hz tone at tt against 100 times the input
(`signoff sim signoff/pemca.toml tone --corner tt`, extracted core). The output trails the input by the
low-pass filter's delay of about 0.13 ms.

![Input-referred noise density at tt and ff_hot](datasheet_noise.png)

The input-referred noise density with the clock held in phase 1, and its folded average over 0.5 to
150 Hz (`signoff sim signoff/pemca.toml noise --corner tt`, and ff_hot, extracted core). Below a few
kilohertz the unchopped density is the pseudo-resistors' noise current on the input capacitors and the OTA's flicker noise, which the chopper
moves away from the band. Only the density around 5 kHz and its odd harmonics folds into the band.

![Dead time over the corners](datasheet_dead_time.png)

The dead time of both edges at the chopper switch gates over the five corners, against the limits of 3
and 12 ns (`signoff sim signoff/pemca.toml deadtime --corner CORNER`, extracted core).

![Output spectrum of the model](model_spectrum.png)

The output spectrum of the real-number model over 10 s of a 1 mVpp tone at tt, referred to the input, with
the parameters, noise and offset that the model testbench measured at tt (`make model-record`, record in
`doc/records/model_record_tt.txt`). The band from 0.5 to 150 Hz (shaded) averages 25.3 nV/rtHz away from
the tone, against the 24.9 nV/rtHz that the model was given. The filter rolls the noise off above its
1.4 kHz corner.

| Clock generator | Chopper quad |
|---|---|
| ![pemca_clkgen](pemca_clkgen.png) | ![pemca_chop](pemca_chop.png) |

The drawn clock generator (381 um2) and chopper quad (202 um2), rendered from the GDS that sign-off writes.

## Known limits

- The channel passes DC. Without a code, an electrode offset of more than 1 mV at ss_cold or 2 mV at tt
  collapses the gain (see "Input range"), so the controller must set the code and hold FAST as described
  under "Electrode offset servo".
- The electrodes carry the chopper's edge charge as a direct current of 2 f Cin Ve each, 126 nA at 300 mV
  at tt, above the 0.1 uA that AAMI EC11 (diagnostic electrocardiographic devices) lists for any input
  lead, as cited, and the differential input impedance is about 2.4 Mohm at tt and 2.1 Mohm at ss_cold.
  Through the 620 kohm of the standards' input impedance test, that drops a 0.67 Hz signal by about 21 %
  at tt and 23 % at ss_cold against 20 %. Both need an input impedance boost, which is not built.
- With FAST high the output's DC settles within 1 mV in 4.0 to 4.8 ms after a 300 mV electrode step, but
  in 5.6 ms at ff_hot (see "Results"), and with the capacitive electrode it keeps up to 23 uV at the
  input after FAST is released at 7 ms from the testbench's settled start, and far more from electrode
  contact (see "FAST").
- A 10 mVpp signal swings each OTA output by 250 mV in the chopped domain, where the Rf strings conduct
  unevenly and the common-mode sense is linear over about 70 mV: at ss_cold 10 mVpp cost 3.2 dB in runs
  made before the blanking (see "Input range").
- Pulled 100 mV below VCM, the OTA inputs recover through the pseudo-resistors at a slew of about I0 over
  their capacitance, and at ss_cold they are still about 21 mV away after 50 ms and 3.6 mV after 80 ms.
- The start-up row holds with VCM and the electrodes' common mode at 0.7 V before VDD rises. When they
  rise together with a fast supply ramp, the OTA inputs are pulled toward VSS and climb back only at about
  I0 over their capacitance, so they fail the row's 10 mV at 50 ms.
- One of ten mismatch samples at ss_cold once latched an Rf string after power-up, before the OTA's
  output common mode was centred. The case is open in `doc/design_review.rst`, and a power-on preset of VPR
  would mend it.
- The noise figures are .noise estimates with the clock held in phase 1, not a periodic noise analysis.
