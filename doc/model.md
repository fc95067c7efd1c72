# Real-number model

`model/pemca_channel.sv` is a real-number SystemVerilog model of one PEMCA channel for chip-level
simulation. It carries the differential signal through the input chopper, the capacitive amplifier, the
output chopper and the two-section low-pass filter, and it holds the output common mode at VCM. The coarse
DAC and the fine servo loop cancel the electrode offset ahead of the OTA, and the FAST pin speeds up the
loop and the pseudo-resistors. Every pole is updated exactly, so the model keeps the settling after each
chopper edge that costs the channel part of its gain, and a 25 ms tone run takes about 0.35 s of CPU time.

The model reads its figures from plusargs at time 0 instead of from module parameters, so one binary runs
every corner. You take the figures from the transistor testbenches of the corner that you want to
reproduce.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| `en` | in | logic | high is on; low holds every state at zero and both outputs at `vcm` |
| `clk` | in | logic | chopper clock, high is phase 1 |
| `fast` | in | logic | high selects the FAST values of Rb, Rf and R_int |
| `csign` | in | logic | sign of the coarse code, high for INP above INN |
| `code` | in | logic [4:0] | magnitude of the coarse code, C4 to C0 |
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
| `+rb_ohm=` | input bias pseudo-resistor Rb, OTA input to VCM, its mean value between the blanking windows |
| `+rf_ohm=` | feedback pseudo-resistor string Rf, across Cfb, the same way |
| `+ron_ohm=` | on-resistance of one input chopper switch |
| `+relec_ohm=` | electrode (source) resistance of each input |
| `+r1_ohm=`, `+c1_f=`, `+r2_ohm=`, `+c2_f=` | the two low-pass sections, per side in differential mode |
| `+cload_f=` | load on each output (the ADC) |
| `+dead_ns=` | dead time after each clock edge, when every chopper switch is open |
| `+vn_nv=` | white input-referred noise density (nV/rtHz) |
| `+vos_uv=` | signed input-referred residual offset (uV) |
| `+cdac_f=` | one step of the coarse DAC; 31 steps load the OTA input node whatever the code |
| `+cdsl_f=` | capacitor Cdsl of the fine loop on the OTA input node |
| `+rint_ohm=`, `+rint_fast_ohm=` | integrator input resistance R_int with FAST low and high |
| `+cint_f=` | integrator capacitor C_int |
| `+servo_a0=` | DC gain of the integrator's amplifier (V/V) |
| `+vos_servo_uv=` | signed offset of the integrator's amplifier, referred to its input (uV) |
| `+rb_fast_ohm=`, `+rf_fast_ohm=` | Rb and Rf with FAST high |
| `+step_ns=` | optional, the regular update interval, 20 ns by default and at most 40 ns |
| `+seed=` | optional, the seed of the noise sequence, 1 by default |

`$value$plusargs` takes the first match, so a plusarg appended after a parameter file does not override
the file. Edit a copy of the file instead. `tests/cases/model_realistic.txt` holds a realistic typical
corner and `tests/cases/model_ideal.txt` an ideal OTA with a stiff source and a fast filter. The ideal file
gives the integrator 1 F, which holds vd at zero, so the channel runs there without its fine loop.

## Equations

The states are differential: vc on the chopper side of Cin, vg at the OTA input, vod at the OTA output, v1
and v2 at the two filter nodes, and vd at the integrator output (SP - SN). The chopper sign m is +1 in
phase 1, -1 in phase 2 and 0 in the dead time. The feedback node of each side is the opposite output, so
Cfb and Rf see -vod, and the OTA output OUTP - OUTN follows +(INP - INN). The code's sign s is +1 when
`csign` is high and -1 when it is low, and n is the value of `code`. The far plates of the coarse DAC
(udac) and of the fine loop (ufine) are differential voltages from VCM.

```
vs = (inp - inn) + vos + noise
udac = -m s vcm,  ufine = m vd                                   both 0 when m = 0
cgp = cin + cfb + cg + 31 cdac + cdsl

(cin + cc) vc' - cin vg' = (m vs - vc) / (relec + ron)           0 when m = 0 (node open)
-cin vc' + cgp vg' + cfb vod' - n cdac udac' - cdsl ufine' = -(vg + vod) / rf - vg / rb
vod' = (2 pi fu / a0) (a0 vg - vod)
c1 v1' = (m vod - v1) / r1 - (v1 - v2) / r2                      first term 0 when m = 0
(c2 + cload) v2' = (v1 - v2) / r2
vx = vos_servo - vd / servo_a0
rint cint (vd' - vx') = -(v2 - vx)

outp = vcm + v2 / 2,  outn = vcm - v2 / 2
```

Rb, Rf and R_int take their FAST values while `fast` is high. Between changes of m, udac is constant and
ufine' = m vd' enters the vg row. The far plates are ideal drivers, so a change of m, `code`, `csign` or
VCM moves them at once. The charges on vc and vg are kept across the jump, and vod, v1, v2 and vd do not
move:

```
dD = d(n cdac udac + cdsl ufine)
dvg = (cin + cc) dD / det,  dvc = cin dD / det,  det = (cin + cc) cgp - cin^2
```

In the dead time both groups of far plates sit at VCM. The DAC's plates do so in the circuit. The fine
loop's plates float there instead, and driving them to VCM splits each jump into two halves, which leaves the
same charge once the dead time ends.

Each selected step cancels cdac vcm / cin of electrode offset of sign s, so the output's DC is about
cin / cfb (vin - s n cdac vcm / cin + (cdsl / cin) vd). The integrator drives it to vx, which differs from
vos_servo by the part of vd that the finite gain leaves, and the fine loop is a high-pass of corner
(cdsl / cfb) / (2 pi rint cint).

The electrodes charge Cin through relec + ron while the far plates jump, so the output weights the DAC's
charge slightly more than the electrodes' charge. With FAST low and the realistic parameter file, a
cancelled offset therefore leaves about 0.46 % of itself at the input (0.29 mV of 62.4 mV), which the fine
loop removes. With FAST high, Rf discharges the OTA output within each half period, and the error at the
output falls to about a tenth (2.8 mV against 27.7 mV). Releasing FAST after a large offset step therefore
moves the output (about -110 mV after a 300 mV step with code 14), and the slow loop takes it back with its
own time constant.

The noise is a Gaussian white sequence held over each update interval dt, with a standard deviation of
vn / sqrt(2 dt), so that its one-sided density is vn. It comes from the model's own xorshift64 generator,
seeded through splitmix64, and a Box-Muller transform, so a seed gives the same run on every machine.

## Update and time step

The equations are written as x' = A x + B u, with the inputs u = (vs, vos_servo) and A and B depending on m
and on `fast`. They are advanced by the exact zero-order-hold solution x <- Phi x + Gamma u, with
Phi = exp(A dt) and Gamma the integral of exp(A t) B over the interval. Both come from one exponential of
the augmented matrix [[A, B], [0, 0]] dt by scaling and
squaring with a Taylor series. The squaring works on exp - I rather than on exp, because the fast poles of
an ideal OTA or a fast filter need up to about 40 squarings, which would otherwise round away the slow
poles. An explicit update is not used, since it diverges at a step of 1 us.

The model advances on a free-running tick of `step_ns` from time 0, at every clock edge (with the old phase,
after which every switch opens and m = 0), and at the end of the dead time (after which m follows the clock
level). It also advances whenever `en`, `fast`, `csign` or `code` changes. At time 0, m follows the clock
level with no dead time, and the states start at zero with the far plates where the pins put them. Phi and
Gamma of the regular step are cached for each m and cleared when `fast` changes, and the odd intervals around
the edges are computed afresh. The code and its sign enter only through the jumps, so they need no new
matrices. The inputs and pins are sampled at the start of each interval and held over it, and the far
plates jump there.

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
  on-resistance of the output chopper are left out. Rb and Rf conduct all the time, with the mean value that
  the blanking leaves: the model testbench measures them with their switches closed and divides them by
  the share of the period outside the two windows, which it reads from the blanking testbench's deck.
- The OTA is a single-pole fit, with no second pole.
- The only noise is the white input density. Flicker noise, the 4kT noise of the filter resistors and the
  folding of noise from the chopper harmonics enter only through the value of `+vn_nv=`, and the offset only
  through the signed residual `+vos_uv=`.
- The two sides are identical, so there is no mismatch, and supply and temperature act only through the
  parameters.
- The integrator is linear and never rails. The testbenches print vd so that a runaway loop is seen.
- Switching FAST injects no charge into C_int, and the DAC's far plates are driven with no reference or
  switch resistance.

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

The table predates the coarse DAC and the fine loop. Their 31 cdac and cdsl on the OTA input lower the
loop gain, and with the realistic parameter file the gain falls from 39.80 to 39.66 dB. The model reads low
at the slow corners and high at the fast ones, by less than 0.09 dB. Of the 0.27 dB
that the model loses from its capacitor ratio at tt, a first-order estimate gives 0.10 dB to the finite
loop gain, 0.15 dB to the settling after each edge (the electrodes into Cin and the closed loop, each with
about 0.43 us) and 0.02 dB to the filter at 100 Hz.

## Testbenches

`model/pemca_channel_tb.sv` reproduces the transistor tone testbench. It drives a 5 kHz clock with 50 % duty,
high first at time 0, VCM = 0.7 V, and a differential tone split equally between INP and INN. It measures
the gain over the end of the run by the Fourier method of `benches/tone_post.py`: sine and cosine integrals
of input and output by the trapezoid rule at every update, and the in-phase ratio of output to input. An
inverted output is a fatal error, not a gain. It can add a DC electrode offset to the tone, set the code
pins and hold FAST high from time 0. It prints `gain_db = `, `vout_mean_uv = ` (the mean differential output
over the window) and `vd_mv = ` (the integrator output at the end) on stdout, and its progress on stderr.
With no tone it prints no gain.

| Plusarg | Default | Meaning |
|---|---|---|
| `+tone_mvpp=` | 1 | differential tone amplitude (mVpp) |
| `+tone_hz=` | 100 | tone frequency |
| `+stop_ms=` | 25 | length of the run |
| `+window_ms=` | 20 | measured window at the end of the run |
| `+record=` | none | file of `time vin vout` rows (s, V, V) with a header line |
| `+record_us=` | 10 | interval of the record rows |
| `+swap_inputs=` | 0 | 1 drives the tone into INN and its inverse into INP |
| `+offset_mv=` | 0 | DC electrode offset added to the tone (mV) |
| `+csign=`, `+code=` | 0 | the code pins, 0 or 1 and 0 to 31 |
| `+fast_ms=` | 0 | FAST is high from time 0 until this time; 0 never raises it |

`model/pemca_step_tb.sv` holds the clock high (phase 1, no chopping) and applies a differential step. It
records `time vin vod vout` at every update until `+stop_us=`, where vin is the input that the model holds
from that row on and vod is read from the model's state. `+record=` is required.

| Plusarg | Default | Meaning |
|---|---|---|
| `+step_mv=` | 1 | differential step (mV) |
| `+step_at_us=` | 1 | time of the step |
| `+stop_us=` | 20 | end of the record |
| `+record=` | required | file of `time vin vod vout` rows |

`model/pemca_servo_tb.sv` shows the servo settling after an electrode step. It drives the same clock with no
tone. At `+step_ms=` the electrode offset steps from 0 to `+offset_mv=`, the code pins switch to `+csign=`
and `+code=` (as a controller that knew the offset would set them), and FAST goes high for `+fast_ms=`. It
averages the output over each chopper period (200 us). The final value is the mean of the last 10 periods,
and the settling time is the time from the step to the end of the last period whose mean is more than
1 mV from the final value. A line is fitted to the period means of the last 10 % of the run, and a run in
which it moves by more than 1 mV over that span stops with a fatal error, as not settled. It prints
`settle_ms = `, `vout_dc_mv = ` (the final value) and `vd_mv = `.

| Plusarg | Default | Meaning |
|---|---|---|
| `+offset_mv=` | 0 | electrode offset after the step (mV) |
| `+step_ms=` | 1 | time of the step |
| `+csign=`, `+code=` | 0 | the code pins from the step on |
| `+fast_ms=` | 0 | FAST is high for this long from the step; 0 never raises it |
| `+stop_ms=` | 20 | length of the run |
| `+record=` | none | file of `time vout_mean vd` rows, one a period (s, V, V) |

With the realistic parameter file, a 300 mV step with code 14 (8.8 mV left to the fine loop) and FAST held
high settles in 1.8 ms. Doubling R_int with FAST high makes it 4.8 ms, more than twice as long, since the
faster loop overshoots slightly. With FAST low the loop's time constant is about 0.27 s.

## Build and run

You need Verilator 5 with `--binary` and `--timing` (the model was built with 5.046). `make model-bin` builds the three testbenches into `build/model/` with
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
it. `make test` builds the three testbenches into a temporary folder (about 30 s) and runs the model's tests
with the others.
