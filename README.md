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

Every figure below is from the schematic (transistors with estimated wire loads, no layout extracted), run
with `signoff sim signoff/pemca.toml BENCH --corner CORNER`. Offset is the worst of 10 fixed-seed mismatch
samples. Noise is a .noise estimate with the clock held in phase 1, folded from the chopper frequency and
its odd harmonics up to the 15th.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Testbench |
|---|---|---|---|---|---|---|---|
| gain at 100 Hz (dB) | 39.5 to 40.5 | 39.96 | 39.79 | 39.80 | 40.17 | 40.14 | tone |
| input noise, 0.5 to 150 Hz (nV/rtHz) | 40 or less | 31.0 | 29.1 | 32.1 | 31.8 | 36.9 | noise |
| residual offset (uV) | 20 or less | 0.063 | 0.18 | 0.22 | 0.022 | 0.0092 | offset |
| dead time, phase 1 to 2 (ns) | 3 to 12 | 5.99 | 8.43 | 9.39 | 4.01 | 4.64 | deadtime |
| dead time, phase 2 to 1 (ns) | 3 to 12 | 5.99 | 8.43 | 9.39 | 4.01 | 4.65 | deadtime |
| differential phase margin (deg) | 60 or more | 126.5 | 127.5 | 125.4 | 129.0 | 128.8 | loop |
| common-mode phase margin (deg) | 60 or more | 70.9 | 74.2 | 75.1 | 71.9 | 74.6 | loop |
| input common-mode error after start-up (mV) | 10 or less | 3.5 | 2.5 | 3.2 | 4.5 | 4.3 | startup |
| supply current (uA) | 120 or less, tt | 72.5 | 73.2 | 73.2 | 71.7 | 71.6 | tone |

The noise stretch goal of 30 nV/rtHz is missed at every corner but ss_cold, and the offset stretch goal of
5 uV is met at every corner. The residual offset lies three orders of magnitude below its limit. To check
that the offset testbench sees a real input offset, a copy of its tt deck was run once with a 10 uV
differential source added in series with one electrode, and it read back 10.2 uV of the right sign.

Started 100 mV below VCM at ss_cold, the input common mode is 7.7 mV from its operating point after 50 ms,
and after an enable toggle 2.5 mV (`make startup-cases`, records in `doc/records/`).

The real-number model and its gain row are not built yet, nor is the drawn core. `signoff/pending` lists
every open item.

## Use

You need ngspice, Python 3 with pytest and NumPy, the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, which
judges the channel against the specification's locked rows. Only a run whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the channel at the typical corner (the tone testbench, which prints the gain, the supply current and
the ripple):

```
make tone
```

Run the tests of the measurements and the sizing script:

```
make test
```

`make signoff` runs the whole sign-off, `make sim BENCH=noise CORNER=ff_hot` runs one testbench at one
corner, `make startup-cases` records the start-up from 100 mV below VCM and across an enable toggle at
ss_cold in `doc/records/`, and `make alpha` runs the alpha-power fit and prints its dead-time prediction.
CI (`.ci/run`) runs the tests, then `signoff run` on every configuration in `signoff/`, and prints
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

## Layout of the project

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file: `pemca_clkgen`, `pemca_chop`, `pemca_cnet`, `pemca_ota`, `pemca_bias`, `pemca_lpf` and the top `pemca_channel` |
| `benches/` | the ngspice testbenches and the post scripts that measure their records |
| `scripts/` | the alpha-power sizing script and the generators of `pemca_cnet` and `pemca_lpf` |
| `signoff/` | the locked rows and corners, the configuration and the pending list |
| `tests/` | tests of the measurements and the sizing script, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | block notes, the design review, the design notes and recorded runs |

`pemca_ota` has two ports beyond the plan's list, SENP and SENN, at the end. They are the CMFB sense inputs,
which the channel ties to the outputs, so that the loop testbench can open the common-mode loop.
