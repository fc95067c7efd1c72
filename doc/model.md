# Real-number model

`model/pemca_channel.sv` is a real-number SystemVerilog model of one PEMCA channel for chip-level
simulation. It carries the differential signal through the input chopper, the capacitive amplifier, the
output chopper and the two-section low-pass filter, and it holds the output common mode at VCM. Every pole
is updated exactly, so the model keeps the settling after each chopper edge that costs the channel part of
its gain, and a 25 ms tone run takes about 0.3 s of CPU time.

The model reads its figures from plusargs at time 0 instead of from module parameters, so one binary runs
every corner. You take the figures from the transistor testbenches of the corner that you want to
reproduce.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| `en` | in | logic | high is on; low holds every state at zero and both outputs at `vcm` |
| `clk` | in | logic | chopper clock, high is phase 1 |
| `vcm` | in | real | common-mode reference (V) |
| `inp`, `inn` | in | real | electrode inputs (V) |
| `outp`, `outn` | out | real | `vcm` plus and minus half the differential output (V) |

## Parameters

Every plusarg in the table is required. A missing, unparsable or out-of-range value stops the run at time 0
with `$fatal`, which names the plusarg, so the binary exits non-zero. Values are per side of the
differential half-circuit and in SI units unless the name says otherwise.

| Plusarg | Meaning |
|---|---|
| `+a0=` | OTA open-loop DC gain (V/V) |
| `+fu_hz=` | unity-gain frequency of the OTA's single-pole fit |
| `+cin_f=` | input capacitor Cin, effective at 5 kHz |
| `+cfb_f=` | feedback capacitor Cfb, effective at 5 kHz |
| `+cg_f=` | the rest of the capacitance at the OTA input node to AC ground (OTA input, wiring) |
| `+cc_f=` | capacitance of the chopper-side node of Cin to ground (bottom plates, wiring, switches) |
| `+rb_ohm=` | input bias pseudo-resistor Rb, OTA input to VCM |
| `+rf_ohm=` | feedback pseudo-resistor string Rf, across Cfb |
| `+ron_ohm=` | on-resistance of one input chopper switch |
| `+relec_ohm=` | electrode (source) resistance of each input |
| `+r1_ohm=`, `+c1_f=`, `+r2_ohm=`, `+c2_f=` | the two low-pass sections, per side in differential mode |
| `+cload_f=` | load on each output (the ADC) |
| `+dead_ns=` | dead time after each clock edge, when every chopper switch is open |
| `+vn_nv=` | white input-referred noise density (nV/rtHz) |
| `+vos_uv=` | signed input-referred residual offset (uV) |
| `+step_ns=` | optional, the regular update interval, 20 ns by default and at most 40 ns |
| `+seed=` | optional, the seed of the noise sequence, 1 by default |

`$value$plusargs` takes the first match, so a plusarg appended after a parameter file does not override
the file. Edit a copy of the file instead. `tests/cases/model_realistic.txt` holds a realistic typical
corner and `tests/cases/model_ideal.txt` an ideal OTA with a stiff source and a fast filter.

## Equations

The states are differential: vc on the chopper side of Cin, vg at the OTA input, vod at the OTA output, and
v1 and v2 at the two filter nodes. The chopper sign m is +1 in phase 1, -1 in phase 2 and 0 in the dead
time. The feedback node of each side is the opposite output, so Cfb and Rf see -vod, and the OTA output
OUTP - OUTN follows +(INP - INN).

```
vs = (inp - inn) + vos + noise

(cin + cc) vc' - cin vg' = (m vs - vc) / (relec + ron)           0 when m = 0 (node open)
-cin vc' + (cin + cfb + cg) vg' + cfb vod' = -(vg + vod) / rf - vg / rb
vod' = (2 pi fu / a0) (a0 vg - vod)
c1 v1' = (m vod - v1) / r1 - (v1 - v2) / r2                      first term 0 when m = 0
(c2 + cload) v2' = (v1 - v2) / r2

outp = vcm + v2 / 2,  outn = vcm - v2 / 2
```

The noise is a Gaussian white sequence held over each update interval dt, with a standard deviation of
vn / sqrt(2 dt), so that its one-sided density is vn. It comes from the model's own xorshift64 generator,
seeded through splitmix64, and a Box-Muller transform, so a seed gives the same run on every machine.

## Update and time step

The equations are written as x' = A x + b vs, where A and b depend on m, and advanced by the exact
zero-order-hold solution x <- Phi x + Gamma vs, with Phi = exp(A dt) and Gamma the integral of exp(A t) b
over the interval. Both come from one exponential of the augmented matrix [[A, b], [0, 0]] dt by scaling and
squaring with a Taylor series. The squaring works on exp - I rather than on exp, because the fast poles of
an ideal OTA or a fast filter need up to about 40 squarings, which would otherwise round away the slow
poles. An explicit update is not used, since it diverges at a step of 1 us.

The model advances on a free-running tick of `step_ns` from time 0, at every clock edge (with the old phase,
after which every switch opens and m = 0), and at the end of the dead time (after which m follows the clock
level). At time 0, m follows the clock level with no dead time. Phi and Gamma of the regular step are cached
for each m, and the odd intervals around the edges are computed afresh. The inputs are sampled at the start
of each interval and held over it.

The update is exact for held inputs, so the step sets only how often the inputs are sampled and where the
outputs can be seen. After each edge the closed loop settles with 0.13 to 0.27 us (a differential
crossover of 0.6 to 1.2 MHz) and the electrodes charge Cin with 0.37 to 0.49 us, and a step of at most
40 ns places three or more updates in each of those time constants. A testbench that integrates the output
by the trapezoid rule therefore sees the settling. The held noise is flat within 0.1 % up to 1.2 MHz at
20 ns, and within 0.4 % at 40 ns.

## What is left out

- The OTA drives the filter as an ideal source. Its closed-loop output resistance, about 0.3 to 0.5 Mohm
  against the 1 Mohm sections, would lower the gain at 100 Hz by a further 0.01 to 0.02 dB.
- The common mode is not modelled: the CMFB loop, the start-up of the inputs, and the pumping of GP and GN
  by a large chopped output through the asymmetric pseudo-resistors.
- The pseudo-resistors and the switches are linear. Charge injection, clock feedthrough and the
  on-resistance of the output chopper are left out.
- The OTA is a single-pole fit, with no second pole.
- The only noise is the white input density. Flicker noise, the 4kT noise of the filter resistors and the
  folding of noise from the chopper harmonics enter only through the value of `+vn_nv=`, and the offset only
  through the signed residual `+vos_uv=`.
- The two sides are identical, so there is no mismatch, and supply and temperature act only through the
  parameters.

## Agreement with the transistors

The model testbench of sign-off (`signoff sim signoff/pemca.toml model --corner CORNER`) measures every
parameter above on the transistors of the corner, with the drawn core extracted, builds this model in its
run folder and runs the tone testbench with them. It runs the transistor tone testbench beside it and
compares the two gains. The transistor tone is never passed to the model.

| Corner | Model (dB) | Transistors (dB) | Difference (dB) | CPU time of the testbench (s) |
|---|---|---|---|---|
| tt | 39.900 | 39.928 | 0.027 | 120 |
| ss_cold | 39.860 | 39.947 | 0.087 | 116 |
| ss_hot | 39.864 | 39.923 | 0.059 | 107 |
| ff_cold | 39.913 | 39.888 | 0.026 | 119 |
| ff_hot | 39.915 | 39.838 | 0.077 | 106 |

The model reads low at the slow corners and high at the fast ones, by less than 0.09 dB. Of the 0.27 dB
that the model loses from its capacitor ratio at tt, a first-order estimate gives 0.10 dB to the finite
loop gain, 0.15 dB to the settling after each edge (the electrodes into Cin and the closed loop, each with
about 0.43 us) and 0.02 dB to the filter at 100 Hz.

## Testbenches

`model/pemca_channel_tb.sv` reproduces the transistor tone testbench. It drives a 5 kHz clock with 50 % duty,
high first at time 0, VCM = 0.7 V, and a differential tone split equally between INP and INN. It measures
the gain over the end of the run by the Fourier method of `benches/tone_post.py`: sine and cosine integrals
of input and output by the trapezoid rule at every update, and the in-phase ratio of output to input. An
inverted output is a fatal error, not a gain. It prints `gain_db = ` and `vout_mean_uv = ` (the mean
differential output over the window) on stdout, and its progress on stderr. With no tone it prints only
`vout_mean_uv`.

| Plusarg | Default | Meaning |
|---|---|---|
| `+tone_mvpp=` | 1 | differential tone amplitude (mVpp) |
| `+tone_hz=` | 100 | tone frequency |
| `+stop_ms=` | 25 | length of the run |
| `+window_ms=` | 20 | measured window at the end of the run |
| `+record=` | none | file of `time vin vout` rows (s, V, V) with a header line |
| `+record_us=` | 10 | interval of the record rows |
| `+swap_inputs=` | 0 | 1 drives the tone into INN and its inverse into INP |

`model/pemca_step_tb.sv` holds the clock high (phase 1, no chopping) and applies a differential step. It
records `time vin vod vout` at every update until `+stop_us=`, where vin is the input that the model holds
from that row on and vod is read from the model's state. `+record=` is required.

| Plusarg | Default | Meaning |
|---|---|---|
| `+step_mv=` | 1 | differential step (mV) |
| `+step_at_us=` | 1 | time of the step |
| `+stop_us=` | 20 | end of the record |
| `+record=` | required | file of `time vin vod vout` rows |

## Build and run

You need Verilator 5 with `--binary` and `--timing` (the model was built with 5.046). `make model-bin` builds both testbenches into `build/model/` with
`verilator --binary --timing -O2 --build-jobs 2`, and `make model-tone` runs the tone testbench with the
realistic parameter file. To run a corner of your own, pass a parameter file and any testbench plusargs:

```
build/model/pemca_channel_tb $(cat tests/cases/model_realistic.txt) +stop_ms=1000 \
    +record=build/model/tone.txt +record_us=20
make model-spectrum RECORD=build/model/tone.txt PNG=build/model/tone.png
```

`scripts/model_spectrum.py` prints the gain at the tone and the input-referred noise averaged over 0.5 to
150 Hz away from the tone, and plots the input-referred output spectrum (Welch, Hann window). It needs
matplotlib, which `make model-spectrum` installs into `build/venv` apart from the test environment.

Verilator adds a short simulation report to stdout after the figures. `+verilator+quiet` removes most of
it. `make test` builds both testbenches into a temporary folder and runs the model's tests with the others.
