# Input network and output filter

## Capacitor and pseudo-resistor network

`pemca_cnet` holds the gain-setting capacitors and the pseudo-resistors that bias the OTA inputs. The
closed-loop gain is the ratio of Cin to Cfb, both built from one 10 x 10 um MIM unit of about 206 fF, so the
ratio is an exact count of units. You set the count with the generator and commit its output beside it:

```
python3 scripts/gen_cnet.py --units 202 --feedback-units 2 --dac-unit 3 --dac-bits 5 --fine-units 2 --match-ns 460 \
    > blocks/pemca_cnet.spice
```

The top plate (c0) of every unit faces GP or GN, and the bottom plate (c1) faces the driven node (CP, CN,
OP or ON). The bottom plate in met3 carries most of the capacitance to the substrate, and on a driven node it
costs only drive current, while on GP or GN it would lower the feedback factor and raise the input-referred
noise.

| Device | Instances a side | Size | Terminals | Reason |
|---|---|---|---|---|
| Cin | 202 (a parameter) | cap_mim_m3_1, 10 x 10 um | c0 GP, c1 CP | unit count sets the gain and centres it over the systematic losses; twice the first cut's 101 units halves the noise of Rb and Rf referred to the input |
| Cfb | 2 (a parameter) | cap_mim_m3_1, 10 x 10 um | c0 GP, c1 ON | whole units, so the ratio is a plain count |
| Rb | 1 | pfet_01v8, W 6 um, L 0.18 um | d GP, g VPR, s and well VCM | same device and bias as the replica in `pemca_bias`, so Rb is Ut/I0 of the replica |
| Rf | 12 in series | pfet_01v8, W 6 um, L 0.18 um | ON to GP, gates VPR, pairs sharing one well | 12 Rb keeps the DC gain at 13 and the Rf corner at 65 to 125 Hz, far below 5 kHz, and spreads the output swing over twelve units |
| DAC units | 3 x 2^k for bit k, 93 in all | cap_mim_m3_1, 10 x 10 um | c0 GP, c1 through a resistor to DP<k> | one step of 3 VCM/202 of electrode offset, see `doc/servo.md` |
| fine units | 2 | cap_mim_m3_1, 10 x 10 um | c0 GP, c1 through a resistor to FP | the fine loop's Cdsl, equal to Cfb |
| far-plate resistors | 1 a group | res_high_po, w 0.69 um | DP<k> or FP to the units' bottom plates | R C = 460 ns, the electrodes' time constant into Cin |
| wiring | 1 | 140 fF on GP, 384 fF on CP | to VSS | top-plate straps of all 299 units on GP and the run to the OTA, and the input array's bottom plates |

Rf is a string of twelve unit devices rather than one long device because the unit tracks the replica over
every corner, and each unit then sees a twelfth of the output swing. The units face outward in pairs from a
shared well and source node, so a string has six wells.

The string conducts exponentially while the output is above GP and passes only about I0/12 while it is below,
so a large chopped output pumps GP and GN upward. At tt a square wave of 50 mV a side pushes about 5 pA into
GP, which moves it by a few millivolts. Keep each output under about 100 mV of chopped swing.

### Block figures

The figures below come from the held-node AC runs of `signoff sim signoff/pemca.toml model --corner
CORNER` (schematic of the network, VPR from `pemca_bias`, every port held at 0.7 V and one pair driven
differentially). Rb and Rf are taken at 1 mHz, Cin at 5 kHz, and the chopped Cfb from the feedback
transcapacitance at 5 kHz and its odd harmonics up to the 15th, weighted by 1/n^2 as the output chopper
weights them.

| Corner | Rb (Mohm) | Rf (Gohm) | Rf / Rb | Cin (pF) | Cfb, chopped (fF) | Cin / Cfb |
|---|---|---|---|---|---|---|
| tt | 385 | 4.62 | 12.0 | 41.62 | 408.3 | 101.94 |
| ss_cold | 433 | 5.19 | 12.0 | 47.28 | 464.8 | 101.72 |
| ss_hot | 369 | 4.43 | 12.0 | 47.28 | 464.2 | 101.85 |
| ff_cold | 406 | 4.87 | 12.0 | 36.35 | 356.3 | 102.02 |
| ff_hot | 305 | 3.66 | 12.0 | 36.35 | 355.2 | 102.33 |

Rb is near Ut/I0 of the 98 pA replica at tt. The distributed gate capacitance of the Rf string, whose gates
sit at VPR, lowers the feedback transcapacitance at 5 kHz by about 2 % below two units, and by less at
the harmonics, so the chopped ratio reads 0.7 to 1.3 % above 101. The gain must therefore be judged at the
chopper frequency, as the tone testbench does, and the real-number model takes this chopped Cfb.

## Output low-pass filter

`pemca_lpf` is two RC sections on each side. Each section is four 250 kohm segments of res_high_po
(w = 0.69 um, l = 529 um, body at VSS) and a differential MIM capacitor of twelve 29 x 29 um units (20.4 pF
across the pair, which acts as 40.8 pF a side for the differential signal). Half of the units are flipped so
that both sides carry equal bottom plates. The common mode is not filtered, and the OTA's common-mode loop
holds it. You regenerate the block with `python3 scripts/gen_lpf.py > blocks/pemca_lpf.spice`.

| Device | Instances | Size | Reason |
|---|---|---|---|
| R1, R2 | 4 a section and side | res_high_po, w 0.69 um, l 529 um | 1 Mohm a section, width well above the minimum for a small width error |
| C1, C2 | 12 a section | cap_mim_m3_1, 29 x 29 um, across the pair | 1.4 kHz corner with a quarter of the area of grounded pairs |
| wiring | 1 a node | 100 fF to VSS | bottom plates and resistor runs |

### Block figures

These figures are from the schematic, with a 2 pF ADC load on each output. They come from a design-time
block deck that is not kept in the project. The source resistance stands for the OTA's closed-loop output
resistance on each side.

| Corner | R a side (Mohm) | -3 dB (Hz) | at 5 kHz (dB) | 100 Hz loss, 0.5 Mohm source (%) | 100 Hz loss, 1 Mohm source (%) | noise at 100 Hz / 100 (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 2.00 | 1407 | -12.1 | 0.46 | 0.73 | 2.57 |
| ss_cold | 2.21 | 1138 | -14.3 | 0.66 | 1.02 | 2.57 |
| ff_hot | 1.77 | 1786 | -9.9 | 0.30 | 0.51 | 2.59 |

The attenuation at 5 kHz falls to 9.9 dB at ff_hot with an ideal source. With 0.5 Mohm of source
resistance it is 12.8 dB there, and 14.9 dB at tt. The output noise matches 4kT of the four resistors in the
path, so the resistors are noisy as they should be.

## Noise and start-up measurements

`benches/noise_post.py` reads `noise.txt` from the noise bench, folds the input-referred power density from
the odd harmonics of 5 kHz up to the 15th into 0.5 to 150 Hz, and prints `vn_in_nv` with the plain band
average `vn_base_nv` beside it. The density is interpolated in log-log, and below the table's first point
the first segment is extended downwards for the plain average only. The noise testbench starts its sweep
at 0.5 Hz, so the extension is not used there. A white density returns
0.9873 of its own value (the square root of the truncated sum 0.9747).

`benches/startup_post.py` reads `startup.txt` and `startup_op.txt` from the start-up bench and prints
`vicm_err_mv`, the largest distance of the OTA input common mode from its operating point from 50 ms to the
end. It gives no value if the record ends before 70 ms, or if the mean over the last chopper period differs
by more than 1 mV from the mean over the period that ends 10 ms earlier.
