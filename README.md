# PEMCA

PEMCA is one channel of a wearable ECG front end on SKY130: a chopper-stabilised, capacitively coupled
amplifier with a fixed gain of 40 dB and an input-referred noise of 40 nV/rtHz or less from 0.5 to 150 Hz.
It runs from 1.62 to 1.98 V over 0 to 70 C. The bench supplies the 5 kHz chopper clock, a 1 uA bias current
and the 0.7 V common-mode reference. Its two chopper phases come from a non-overlapping clock generator of
cross-coupled NAND gates whose dead time is set by long-channel delay chains, sized with the alpha-power law.

```
 electrodes         chopped domain (5 kHz)                         baseband
 INP -10k-+-[chop]- CP -Cin- GP -+-[ota +in  -out]- ON -+-[chop]-[lpf]- OUTP
 INN -10k-+-[ in ]- CN -Cin- GN -+-[ota -in  +out]- OP -+-[out ]-[   ]- OUTN
                 Cfb || Rf from ON to GP and OP to GN;  Rb from GP and GN to VCM
 CLK --[clkgen]-- P1 P1B P2 P2B --> both choppers
 CLK --[blank]-- BLK BLKB --> opens Rf at ON, OP and Rb at VCM for 8 us after each edge
 IBIAS, VCM --[bias]--> VBP VBPC VBNC VBN (OTA), VPR (pseudo-resistors)
```

The input chopper moves the electrode signal to 5 kHz, the OTA amplifies it by Cin/Cfb (101 units to one),
the output chopper brings it back to baseband, and the two-section RC filter removes what the output chopper
moved to 5 kHz: the OTA's offset, its flicker noise and the chopper ripple. Every edge steps the OTA outputs
for a few microseconds while the electrode and DAC charges arrive, so a blanking pulse opens Rf and Rb at
their low-impedance ends meanwhile, and the pseudo-resistors never rectify the steps.

## Results

The figures below come from a CI run (`.ci/run` on a clean clone) of the commit named under the table (`signoff run
signoff/pemca.toml`), with the drawn clock generator and chopper quads extracted from their layouts
(`make layout`) and the other blocks simulated from their schematics with estimated wire loads ("extracted
core"). The report labels such a row "on the schematic" whenever its testbench holds a block that is not
drawn, so only the dead-time rows read as extracted there. Offset is the worst of 10 fixed-seed mismatch
samples, and the loop margins the worst over the electrode cases. Noise is a .noise estimate with the clock
held in phase 1, folded from the chopper frequency and its odd harmonics up to the 15th, plus the servo
integrator's own noise at baseband referred through Cdsl/Cin. Every row runs with the servo in place, at
code zero except the servo's own rows.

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

The figures come from the CI run of commit 60536b3 (`.ci/run` on a clean clone with an empty home,
`signoff run signoff/pemca.toml`, 100 minutes in all), whose spec check failed exactly the rows of
`signoff/pending` and whose faults check caught all four faults; its servo, settling, blanking, gain and
model figures equal those of the `signoff sim` runs on the same tree to the last digit. Since the CI run
of d685295 the blanking cell was rebuilt (a multiplexer instead of an AOI gate, the ramp's sink always on;
windows 7.8 to 8.4 us instead of 6.1 to 6.8 us), the tone, offset, start-up, servo and settle testbenches
integrate with Gear's method instead of the trapezoidal rule, and the start-up testbench runs 70 ms. The
supply current is judged at tt alone. The servo rows run
with two electrode models on each input, 10 kohm and 51 kohm in parallel with 47 nF (the general test
circuit of IEC 60601-2-27, as cited).

Rf and Rb are opened at their low-impedance ends for 7.8 to 8.4 us after each clock edge (`pemca_blank`),
so the steps of the OTA outputs on every edge no longer pump the OTA inputs' common mode. The servo holds
the gain on +/-300 mV of electrode offset with both electrode models at every corner (39.62 to 39.87 dB),
and the common mode moves by at most 2.5 mV against the same channel at code zero. The output's DC after
FAST meets 20 uV in 17 of the 20 runs and misses by 1.4 to 3.1 uV at -300 mV with the capacitive electrode
at ss_cold, ff_cold and ff_hot; the settling with FAST high meets 5 ms at every corner but ff_hot
(5.6 ms). These stand open in `signoff/pending`, and `doc/design_notes.md` records the attempts. With the
trapezoidal rule, the +/-300 mV runs at ss_cold jumped for whole clock periods; a tighter tolerance, Gear's
method and a damped trapezoidal rule each removed the jumps, so they were the integration's, not the
channel's (design notes, "Jumps at ss_cold"). The model's error at ss_cold is 0.2995 dB, inside
`model_gain` by 0.0005 dB. The planted DAC fault (`dac_sign_swapped`) fails a short
testbench of the DAC alone (`dac_step`, -10.40 mV under the fault), a slip in the blanking multiplexer
(`blank_ramp_swapped`) leaves the falling-edge window without a value, and the feedback-capacitor fault
(`feedback_cap`) halves the model's capacitor ratio (`model_ratio`, 50.7), each seen with `signoff sim` in a
patched copy at one corner. The stretch goal on noise (30 nV/rtHz) is missed at every corner, because the 95 DAC and fine
units on each OTA input raise its noise factor, as the plan's budget of 33 nV/rtHz at ff_hot foresaw. The
stretch goal on offset (5 uV) is missed at every corner (6.86 to 7.17 uV, against 4.46 to 4.98 uV in the
CI run of d685295 with the trapezoidal rule and the first blanking cell); which of the two changes moved it
was not run apart. The crossing and mismatch records in `doc/records/`
(`make crossings`, `make mismatch-records`), the start-up cases (`make startup-cases`) and the datasheet's
range records were made before the servo was added and have not been rerun with it.

`doc/datasheet.md` is the channel's datasheet, with the servo's use and figures, its input range, noise
budget, area and curves, `doc/servo.md` describes the servo's blocks, and `doc/model.md` the real-number
model.

## Drawn core

| Block | Area (um2) | Wiring (fF) | Layout |
|---|---|---|---|
| `pemca_clkgen` | 380.57 | 51.97 | ![pemca_clkgen](doc/pemca_clkgen.png) |
| `pemca_chop` | 202.22 | 62.14 | ![pemca_chop](doc/pemca_chop.png) |

The core (one clock generator and two quads) covers 785.01 um2 of drawn cells, from the areas of
`signoff run signoff/pemca_core.toml`, which also checks DRC, LVS and the dead time of the clock
generator driving two drawn quads. `make layout-png` renders the pictures from the GDS that sign-off
writes.

`signoff/pending` lists every open item.

## Use

You need ngspice, Magic, Verilator 5, a C++ compiler, Python 3, the SKY130 kit under `$PDK_ROOT`, and the
`signoff` command, which
judges the channel against the specification's locked rows. Only a run whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the channel at the typical corner (the tone testbench, which prints the gain, the supply current and
the ripple):

```
make tone
```

`make tone` draws the core first. Run the tests of the measurements, the sizing script and the model, which
make their own Python environment with pytest and NumPy under `build/venv` on first use:

```
make test
```

`make signoff` runs the whole sign-off, `make sim BENCH=noise CORNER=ff_hot` runs one testbench at one
corner, `make startup-cases` records the start-up from 100 mV below VCM and across an enable toggle at
ss_cold in `doc/records/`, and `make alpha` runs the alpha-power fit and prints its dead-time prediction.
`make loop-cases` records the loop margins with shorted electrodes and with the leads off, `make crossings`
and `make mismatch-records` record the runs that are too long for CI. `make model-bin` builds the model's
testbenches, `make model-record` runs 10 s of a tone through the model with the parameters that the model
testbench measures at tt and plots its spectrum, and `make datasheet-records` and `make datasheet-plots`
make the datasheet's runs and curves. `make servo-records` runs the model's long records of the servo
loop at tt and ss_cold (the response at 0.5 and 150 Hz, and a 300 mV electrode step with and without FAST)
into `doc/records/servo/` and `doc/servo_step.png`. CI (`.ci/run`) runs the tests,
draws the core, then runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

## Ports

| Pin | Direction | Function | Bench condition |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | through 1 ohm |
| EN | in | static enable, high is on | tied to VDD through 10 kohm |
| CLK | in | 5 kHz chopper clock, 50 % duty, high is phase 1 | 0 to VDD, 5 ns edges, 1 kohm source |
| IBIAS | in | bias current sunk by the channel | 1.0 uA from an ideal source; at ss_cold the pin rises above VDD to sink it, so a source tied to VDD delivers less there |
| VCM | in | 0.7 V common-mode reference | 0.7 V through 10 kohm, 100 nF to VSS, settled before VDD rises, and the electrodes' common mode with it |
| INP, INN | in | electrode inputs | 10 kohm each, source common mode at VCM; the servo rows also use 51 kohm in parallel with 47 nF |
| OUTP, OUTN | out | OUTP - OUTN = +100 (INP - INN), low-pass filtered | 2 pF each |
| FAST | in | static, high after power-up or electrode contact: lowers R_int of the fine servo loop 530 to 690 times | high for the first 3 ms of a transient, 7 ms in the servo testbench, then low |
| CSIGN | in | static, sign of the coarse DAC code, high for INP above INN | from the offset the testbench applies |
| C4 to C0 | in | static, magnitude of the coarse DAC code, C4 the MSB, one step of 10.4 mV | from the offset the testbench applies |

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file: `pemca_clkgen`, `pemca_chop`, `pemca_cnet`, `pemca_ota`, `pemca_bias`, `pemca_lpf`, the servo's `pemca_dac` and `pemca_dsl`, the blanking pulse `pemca_blank`, and the top `pemca_channel` |
| `layout/` | the Magic script that draws the core, one file a drawn block |
| `benches/` | the ngspice testbenches, the post scripts that measure their records, and the model testbench that measures the model's parameters |
| `model/` | the real-number SystemVerilog model of the channel and its Verilator testbenches |
| `scripts/` | the alpha-power sizing script, the generators of `pemca_cnet` and `pemca_lpf`, the layout renderer, the area estimate and the datasheet's summaries and plots |
| `signoff/` | the locked rows and corners, the channel's and the drawn core's configurations and the pending list |
| `tests/` | tests of the measurements and the sizing script, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, block notes, the model's guide, the design review, the design notes and recorded runs |

`pemca_ota` has two ports beyond the plan's list, SENP and SENN, at the end. They are the CMFB sense inputs,
which the channel ties to the outputs, so that the loop testbench can open the common-mode loop.
