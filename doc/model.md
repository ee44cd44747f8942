# riecomp error and noise model

## 1. Model

The model (riecomp/model.py) describes the closed stage by its differential
output, referred to the output. A source voltage x(t) is compared with the
output through the loop, the input pair steers its tail current into the
Miller capacitor through a tanh characteristic, and the second stage
follows with one pole:

    e      = G x(t) - vo                  G = a1 (1 + T0) / T0
    u      = wT e / SR                    wT = T0 p1
    dvc/dt = SR tanh(u) - p1 vc
    w      = vc + tz dvc/dt + vr h(u)     h(u) = tanh(u) (1 - sech(u))
    dvo/dt = p2 (w - vo)

At rest the model has the loop gain T(s) = T0 (1 + s tz) / ((1 + s/p1)
(1 + s/p2)). The term tz dvc/dt is the Miller current times the effective
nulling resistance that the loop gain shows. The term vr h(u) vanishes to
third order at rest and tends to vr while the pair is steered, so it holds
the output off the capacitor's voltage while the stage slews and releases
it when slewing ends, without changing T(s).

Distortion comes from a cubic fitted to a DC sweep of the closed stage,
vo = a0 + a1 x + a2 x^2 + a3 x^3. Each harmonic of a tone at f grows as the
loop gain at its own frequency falls, by |1 + T(0)| / |1 + T(j 2 pi k f)|.
Noise comes from the .noise density at the sampling capacitors, from 10 Hz
to 10 GHz, so it holds the whole kT/C of the closed ADC switch. ngspice has
no periodic noise analysis, so the sampled noise is an estimate from the
tracking state's .noise density.

## 2. Parameters

Every parameter is fitted per corner and temperature from block
simulations that the model bench (benches/model.py) runs at that point, on
the extracted ota with bias and feedback as schematics, at the trimmed
code. The code is chosen at the tester's conditions (27 C, 1.8 V) as the
trim bench chooses it, from the 50 mV steps of codes 0 upward, stopping at
the first code with Q at or below 0.6.

| Parameter | Source |
|---|---|
| T0, p1, p2, tz | loop gain (loop.sp, Tian's method), fitted on its complex logarithm from 1 kHz down to \|T\| = 0.3 |
| SR | mean slope of the transistors' 0.8 V step between 30 % and 70 % of the step |
| vr | overshoot of the same step at the sampling capacitors, on the bootstrapped switch |
| a0 to a3 | DC sweep of the closed stage over 0.8 V differential either way at the source (closed.sp) |
| noise density | .noise of v(holdp, holdn) at rest (closed.sp) |

SR and vr are fitted together, so that the model's mid-step slope and
overshoot equal the transistors'. The settling time is then a prediction
of the model, compared with the transistors' settling in the same run.

The SNDR record is stated by the model's parameters in the table below.
No sample rate is given for the ADC. A SAR converter on this chip that
tracks for the 250 ns in which the stage settles and converts 12 bits in
the rest of a 1 us period runs at 1 MS/s.

| Quantity | Value |
|---|---|
| Sample rate | 1 MS/s, noise folded to 500 kHz |
| Record | 16384 points, rectangular window |
| Tone | 163 cycles in the record (9.95 kHz, the coherent bin nearest 10 kHz), 1.6 Vpp differential at the outputs |
| Noise | folded density, drawn with seed 1 |

Above fs/2 the density changes little over one sample rate, so its images
are spread evenly over the Nyquist band: S_f(f) = S(f) + (2/fs) times the
integral of S from fs/2 up.

## 3. Results

The figures below come from `signoff sim signoff/riecomp.toml model
--corner C` for tt, ss_cold and ff_hot, on the extracted ota. The
transistors' settling is that of the trim bench's 0.8 V step at the same
point.

| Corner | Temp | Code | fu, model | tz zero | SR | vr a side | Settling, transistors | Settling, model | Error | SNDR |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 4 | 13.11 MHz | -218.9 MHz | 19.39 V/us | -40.6 mV | 60.55 ns | 63.36 ns | 4.63 % | 67.05 dB |
| tt | 27 C | 4 | 11.39 MHz | -167.5 MHz | 19.10 V/us | -41.2 mV | 80.57 ns | 83.61 ns | 3.78 % | 65.97 dB |
| tt | 85 C | 4 | 10.25 MHz | -139.2 MHz | 18.95 V/us | -41.3 mV | 87.84 ns | 91.34 ns | 3.98 % | 65.18 dB |
| ss_cold | -40 C | 3 | 12.64 MHz | -265.5 MHz | 18.50 V/us | -41.4 mV | 63.40 ns | 66.29 ns | 4.56 % | 66.94 dB |
| ss_cold | 27 C | 3 | 11.04 MHz | -204.7 MHz | 18.23 V/us | -44.0 mV | 84.78 ns | 88.07 ns | 3.87 % | 65.78 dB |
| ss_cold | 85 C | 3 | 9.96 MHz | -171.1 MHz | 17.99 V/us | -46.3 mV | 92.57 ns | 96.22 ns | 3.94 % | 64.88 dB |
| ff_hot | -40 C | 5 | 13.85 MHz | -178.8 MHz | 20.95 V/us | -36.2 mV | 66.33 ns | 68.62 ns | 3.44 % | 67.02 dB |
| ff_hot | 27 C | 5 | 11.96 MHz | -137.9 MHz | 20.51 V/us | -36.9 mV | 77.44 ns | 79.90 ns | 3.17 % | 65.91 dB |
| ff_hot | 85 C | 5 | 10.70 MHz | -116.8 MHz | 20.23 V/us | -36.9 mV | 84.49 ns | 86.91 ns | 2.87 % | 65.04 dB |

A negative zero frequency is a right-half-plane zero. The fit finds no
left-half-plane zero from Rz: with the gate's resistance Rz nearly equals
1/gm5, and the poles above p2 add phase that the fit lumps into tz. A
negative vr is a lag: while slewing, the output stays 36 to 46 mV a side
behind the capacitor's voltage, because the o1 node moves by more than the
drop across Rz (about 33 mV a side), and the release when slewing ends
gives the overshoot of the large step.

The model's SNDR is set by noise. The sampled noise is 252 to 313 uV rms
(kT/C of the two 2 pF capacitors alone is about 64 uV at 27 C). The DC
cubic puts the third harmonic 78 to 92 dB below the tone, and the loop
gain's fall at 30 kHz lifts it by less than 2 dB. The stretch row
sndr_stretch, taken at each corner's own temperature, reads 65.04 to
66.94 dB. The lowest SNDR over temperature, 64.88 dB at ss_cold and 85 C,
is 0.9 dB above its 64 dB.

The model's settling agrees with the transistors' within 2.9 to 4.6 % at
every corner and temperature, against the 15 % of the model_settling row.
The model settles 2.3 to 3.7 ns later than the transistors everywhere.

## 4. Planted fault

The fault quarter_bias_reference (tests/faults) gives the nbias reference
device the tail's size, which sets every NMOS current source of the stage
to a quarter of its current. Under it, at tt, the stage trims to code 1,
slews at 6.0 V/us, and the model predicts 232 ns of settling at 27 C, so
the project row model_settle_time (at most 200 ns) fails. The model still
follows the transistors there, within 5.0 to 7.7 % over -40 to 85 C.
