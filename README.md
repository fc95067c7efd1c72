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
 IBIAS, VCM --[bias]--> VBP VBPC VBNC VBN (OTA), VPR (pseudo-resistors)
```

The input chopper moves the electrode signal to 5 kHz, the OTA amplifies it by Cin/Cfb (101 units to one),
the output chopper brings it back to baseband, and the two-section RC filter removes what the output chopper
moved to 5 kHz: the OTA's offset, its flicker noise and the chopper ripple.

## Results

The figures below are simulations of this design by `signoff sim signoff/pemca.toml BENCH --corner CORNER`,
with the drawn clock generator and both chopper quads extracted from their layouts (`make layout`) and the
other four blocks simulated from their schematics with estimated wire loads ("extracted core"). CI judges
the same rows with `signoff run signoff/pemca.toml`, whose report labels a row "on the schematic" whenever
its testbench holds a block that is not drawn, so only the dead-time rows read as extracted there. Offset is
the worst of 10 fixed-seed mismatch samples. Noise is a .noise estimate with the clock held in phase 1,
folded from the chopper frequency and its odd harmonics up to the 15th. The gain, noise, dead time and
supply current come from the transistor runs inside the model testbench, which are the tone, noise and
deadtime testbenches' own decks.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Testbench | Netlist |
|---|---|---|---|---|---|---|---|---|
| gain at 100 Hz (dB) | 39.5 to 40.5 | 39.93 | 39.95 | 39.92 | 39.89 | 39.84 | model | extracted core |
| model against transistors (dB) | 0.3 or less | 0.027 | 0.087 | 0.059 | 0.026 | 0.077 | model | model |
| input noise, 0.5 to 150 Hz (nV/rtHz) | 40 or less | 24.9 | 24.4 | 26.5 | 24.1 | 26.8 | model | extracted core |
| residual offset (uV) | 20 or less | 0.05 | 0.33 | 0.53 | 0.015 | 0.022 | offset | extracted core |
| dead time, phase 1 to 2 (ns) | 3 to 12 | 6.73 | 9.53 | 10.56 | 4.51 | 5.19 | model | extracted core |
| dead time, phase 2 to 1 (ns) | 3 to 12 | 6.74 | 9.55 | 10.57 | 4.51 | 5.19 | model | extracted core |
| differential phase margin (deg) | 60 or more | 132.2 | 127.0 | 130.3 | 133.2 | 133.0 | loop | extracted core |
| same, leads off (deg) | 60 or more | 66.7 | 65.9 | 65.0 | 68.9 | 69.1 | loop | extracted core |
| common-mode phase margin (deg) | 60 or more | 75.8 | 77.9 | 77.7 | 74.2 | 77.1 | loop | extracted core |
| input common-mode error after start-up (mV) | 10 or less | 2.67 | 1.94 | 1.91 | 3.68 | 3.60 | startup | extracted core |
| supply current (uA) | 120 or less, tt | 90.6 | 91.4 | 91.5 | 89.7 | 89.5 | model | extracted core |

Both stretch goals are met at every corner: noise of 30 nV/rtHz or less and residual offset of 5 uV or
less. The noise goal took three recorded attempts (`doc/design_notes.md`): a tail of 53 uA instead of
34 uA, Cin and Cfb of 202 and 2 units instead of 101 and 1, and 1.06 pF on each OTA output. To check
that the offset testbench sees a real input offset, a copy of its tt deck was run once on the schematic,
before those changes, with a 10 uV differential source added in series with one electrode, and it read back
10.2 uV of the right sign.

The mismatch rows of the dead time, the loop margins, the OTA output common mode and the CMFB control
currents run 10 fixed-seed samples at every corner in CI. The crossings of the supply, temperature and
passive ranges (`make crossings`: ss at 1.98 V and 0 C, ff at 1.62 V and 70 C, ss at 1.62 V and 0 C with
res and cap low, ff at 1.98 V and 70 C with res and cap high) and the channel's gain at tt and start-up at
ss_cold over 10 mismatch samples (`make mismatch-records`) run outside CI with the extracted core, and
their records are in `doc/records/`. Every row is met at the crossings. The narrowest margins there are
the gain of 39.77 dB at ff with 1.98 V, 70 C and res and cap high, the leads-off margin of 65.8 degrees
at ss with 1.98 V and 0 C, and the OTA output common mode of 784 mV with 3.08 uA of control current at
the same crossing. Over mismatch the gain at tt spans 39.83 to 39.97 dB and the start-up error at ss_cold 1.83 to 3.39 mV.

After an enable toggle at ss_cold the input common mode is 2.0 mV from its operating point after 50 ms
(`make startup-cases`, extracted core, records in `doc/records/`). Started 100 mV below VCM at ss_cold, it
is still moving 3.3 mV in the last 10 ms of the 80 ms record, so the testbench gives no value. The run's
waveform, read from its run folder, is about 21 mV away at 50 ms and 3.6 mV at 80 ms. Doubling Cin for the noise stretch goal slowed this
recovery, and `doc/design_notes.md` records why a larger replica current was not kept.

`doc/datasheet.md` is the channel's datasheet, with its input range, noise budget, area and curves, and
`doc/model.md` describes the real-number model.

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
| IBIAS | in | bias current sunk by the channel | 1.0 uA from a source tied to VDD |
| VCM | in | 0.7 V common-mode reference | through 10 kohm, 100 nF to VSS |
| INP, INN | in | electrode inputs | 10 kohm each, source common mode at VCM |
| OUTP, OUTN | out | OUTP - OUTN = +100 (INP - INN), low-pass filtered | 2 pF each |
| FAST | in | static, high after power-up or electrode contact: lowers R_int of the fine servo loop 550 to 720 times | high for the first 3 to 4 ms of a transient, then low |
| CSIGN | in | static, sign of the coarse DAC code, high for INP above INN | from the offset the testbench applies |
| C4 to C0 | in | static, magnitude of the coarse DAC code, C4 the MSB, one step of 10.4 mV | from the offset the testbench applies |

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file: `pemca_clkgen`, `pemca_chop`, `pemca_cnet`, `pemca_ota`, `pemca_bias`, `pemca_lpf`, the servo's `pemca_dac` and `pemca_dsl`, and the top `pemca_channel` |
| `layout/` | the Magic script that draws the core, one file a drawn block |
| `benches/` | the ngspice testbenches, the post scripts that measure their records, and the model testbench that measures the model's parameters |
| `model/` | the real-number SystemVerilog model of the channel and its Verilator testbenches |
| `scripts/` | the alpha-power sizing script, the generators of `pemca_cnet` and `pemca_lpf`, the layout renderer, the area estimate and the datasheet's summaries and plots |
| `signoff/` | the locked rows and corners, the channel's and the drawn core's configurations and the pending list |
| `tests/` | tests of the measurements and the sizing script, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, block notes, the model's guide, the design review, the design notes and recorded runs |

`pemca_ota` has two ports beyond the plan's list, SENP and SENN, at the end. They are the CMFB sense inputs,
which the channel ties to the outputs, so that the loop testbench can open the common-mode loop.
