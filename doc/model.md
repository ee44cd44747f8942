# riecomp error and noise model

## 1. Model

The model (riecomp/model.py) describes the closed stage by its differential
output, referred to the output. The summing nodes filter the difference
between the source and the output with their own pole, the input pair
steers its tail current into the Miller capacitor through a tanh
characteristic, and the second stage follows with one pole:

    e      = G x(t) - vo                  G = a1 (1 + T0) / T0
    dep/dt = pf (e - ep)                  error at the input pins
    u      = wT ep / SR                   wT = T0 p1
    dvc/dt = SR tanh(u) - p1 vc
    w      = vc + tz dvc/dt + vr h(u)     h(u) = tanh(u) (1 - sech(u))
    dvo/dt = p2 (w - vo)

At rest the model has the loop gain T(s) = T0 (1 + s tz) / ((1 + s/p1)
(1 + s/p2) (1 + s/pf)). The OTA's gain holds p1, p2 and tz. pf is the pole
of the feedback network at the input pins, (200 Ohm + Rin) || Rf with the
pair's and the wiring's capacitance, and it acts on the source and the
output alike, ahead of the pair. The term tz dvc/dt is the Miller current
times the effective nulling resistance that the loop gain shows. While
the pair slews at SR, the output lags the capacitor by SR/p2 - tz SR from
the linear terms. vr h(u) adds what the transistors lag beyond that. It
vanishes to third order at rest and tends to vr while the pair is
steered, so it is released when slewing ends without changing T(s). A
negative vr is a lag.

With the loop opened at the input pins, the pins are driven directly and
ep = vid / beta0, where vid is the differential pin voltage and beta0 the
feedback network's DC transfer.

Distortion comes from a cubic fitted to a DC sweep of the closed stage,
vo = a0 + a1 x + a2 x^2 + a3 x^3. Each harmonic of a tone at f grows as the
loop gain at its own frequency falls, by |1 + T(0)| / |1 + T(j 2 pi k f)|.
Noise comes from the .noise density at the sampling capacitors, from 10 Hz
to 10 GHz, so it holds the whole kT/C of the closed ADC switch. ngspice has
no periodic noise analysis, so the sampled noise is an estimate from the
tracking state's .noise density.

## 2. Parameters

Every parameter comes from a block simulation that the model bench
(benches/model.py) runs at each corner and temperature, on the extracted
ota with bias and feedback as schematics, at the trimmed code. None comes
from a closed-loop step. The code is chosen at the tester's conditions
(27 C, 1.8 V) as the trim bench chooses it, from the 50 mV steps of codes
0 upward, stopping at the first code with Q at or below 0.6.

| Parameter | Source |
|---|---|
| beta0, pf | the feedback network's transfer v(sump, sumn) / v(outp, outn), from the loop-gain deck's voltage run, fitted with one pole up to the loop gain's \|T\| = 0.1 |
| T0, p1, p2, tz | the loop gain (loop.sp, Tian's method) with pf held, fitted on its complex logarithm, phase unwrapped from DC, from 1 kHz down to \|T\| = 0.1 |
| SR, vr | the OTA opened at its input pins (open_loop.sp): the slope while slewing up for 44 ns with the pins 0.25 V apart, and the output's jump in the 25 ns after the drive returns to rest |
| a0 to a3 | DC sweep of the closed stage over 0.8 V differential either way at the source (closed.sp) |
| noise density | .noise of v(holdp, holdn) at rest (closed.sp) |

In open_loop.sp the input pins follow the summing nodes through 1 MOhm
onto 1 F, so the operating point is the closed stage's, and a source in
series with each pin steers the pair while the feedback network and the
ADC load stay on the outputs. The model is run on the same recorded pin
drive, and SR and vr are solved in turn until the model's slope and jump
equal the record's. Each solve raises if no value in its bracket (0.3 to
3 times the record's slope, and vr within 0.5 V either way) matches, and
the loop-gain fit raises when its RMS error exceeds 0.02 or its poles do
not straddle the crossover. A bench that can't fit its parameters fails
and reports no figure.

The model then predicts the settling of two steps at the sampling
capacitors, which the bench also simulates on the transistors at the same
point: the 0.8 V differential output step, and the 100 mV step through
mid-rail. Both are read with one definition (start at the step, 0.1 %
band about the final level, the previous level read at the OTA outputs).
Near the band a small overshoot error moves the settling time by about
1.8/wn, because an overshooting step settles when its peak decays back
into the band and a damped one at its first entry, so the bench prints the
model's overshoot beside the transistors'.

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

The figures below come from the model bench in the CI run of commit 0b07b94
(`signoff run signoff/riecomp.toml`, the model folders of its spec
check), at tt, ss_cold and ff_hot, on the extracted ota. The parameters
are the following.

| Corner | Temp | Code | fu, fit | p2 | Zero | pf | SR | Lag a side |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 4 | 13.37 MHz | 70.0 MHz | -6093 MHz | 120.0 MHz | 22.85 V/us | 31.0 mV |
| tt | 27 C | 4 | 11.61 MHz | 52.7 MHz | -1137 MHz | 121.8 MHz | 22.87 V/us | 41.9 mV |
| tt | 85 C | 4 | 10.44 MHz | 45.3 MHz | -607 MHz | 121.0 MHz | 22.99 V/us | 49.6 mV |
| ss_cold | -40 C | 3 | 12.91 MHz | 70.7 MHz | 1066 MHz | 104.7 MHz | 21.86 V/us | 27.6 mV |
| ss_cold | 27 C | 3 | 11.27 MHz | 51.5 MHz | 1504 MHz | 106.6 MHz | 22.03 V/us | 40.2 mV |
| ss_cold | 85 C | 3 | 10.17 MHz | 43.3 MHz | 4754 MHz | 105.9 MHz | 22.25 V/us | 48.9 mV |
| ff_hot | -40 C | 5 | 14.07 MHz | 67.7 MHz | -667 MHz | 141.2 MHz | 24.29 V/us | 35.5 mV |
| ff_hot | 27 C | 5 | 12.16 MHz | 53.4 MHz | -379 MHz | 143.3 MHz | 24.11 V/us | 45.6 mV |
| ff_hot | 85 C | 5 | 10.88 MHz | 46.6 MHz | -285 MHz | 142.3 MHz | 24.07 V/us | 52.2 mV |

A negative zero frequency is a right-half-plane zero. With the summing
nodes' pole taken out, the OTA's own zero lies at 285 MHz or beyond, and
either side, because Rz with its gate nearly equals 1/gm5. The lag a side,
SR/p2 - tz SR - vr over two, is the output's distance behind the Miller
capacitor while the pair slews. It is 28 to 52 mV, of which vr is 4 to
8 mV, so the linear terms carry most of it. The design review (finding P1)
explains its sign: o1 must move further for M5 to carry the load and
Miller current than the drop across Rz.

The predictions against the transistors' own steps are below.

| Corner | Temp | 0.8 V step, transistors | Model | Error | Overshoot, transistors / model | 100 mV step, transistors | Model | Error | Overshoot, transistors / model | SNDR |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 60.7 ns | 66.2 ns | 8.9 % | 0.041 / 0.001 % | 43.5 ns | 45.8 ns | 5.4 % | 0.022 / 0.003 % | 67.07 dB |
| tt | 27 C | 77.5 ns | 66.7 ns | 14.0 % | 0.136 / 0.024 % | 59.6 ns | 44.5 ns | 25.4 % | 0.148 / 0.087 % | 66.01 dB |
| tt | 85 C | 85.2 ns | 68.8 ns | 19.3 % | 0.179 / 0.050 % | 68.5 ns | 65.2 ns | 4.7 % | 0.222 / 0.161 % | 65.26 dB |
| ss_cold | -40 C | 64.0 ns | 70.3 ns | 9.8 % | 0.036 / 0.000 % | 46.1 ns | 50.1 ns | 8.8 % | 0.019 / 0.000 % | 67.00 dB |
| ss_cold | 27 C | 81.0 ns | 69.9 ns | 13.7 % | 0.149 / 0.016 % | 62.9 ns | 47.5 ns | 24.6 % | 0.164 / 0.058 % | 65.91 dB |
| ss_cold | 85 C | 89.5 ns | 70.6 ns | 21.1 % | 0.231 / 0.052 % | 72.4 ns | 67.4 ns | 6.8 % | 0.283 / 0.162 % | 65.11 dB |
| ff_hot | -40 C | 55.1 ns | 58.9 ns | 6.9 % | 0.100 / 0.016 % | 46.8 ns | 37.4 ns | 20.0 % | 0.110 / 0.067 % | 67.05 dB |
| ff_hot | 27 C | 75.8 ns | 60.8 ns | 19.8 % | 0.187 / 0.063 % | 58.8 ns | 57.4 ns | 2.5 % | 0.254 / 0.225 % | 65.97 dB |
| ff_hot | 85 C | 82.3 ns | 64.0 ns | 22.3 % | 0.201 / 0.085 % | 66.0 ns | 64.9 ns | 1.8 % | 0.288 / 0.277 % | 65.10 dB |

Neither step is fitted: both are predictions at every point. The model's
overshoot is lower than the transistors' everywhere. Where the
transistors' overshoot passes the 0.1 % band and the model's does not,
the transistors settle only when the overshoot decays back into the band
and the model at its first entry, and the error jumps past 15 %. That is
the 0.8 V step at tt and ss_cold, 85 C and ff_hot, 27 and 85 C (19.3 to
22.3 %), and the 100 mV step at tt and ss_cold, 27 C and ff_hot, -40 C
(20.0 to 25.4 %), where the transistors' overshoot lies just above the
band (0.110 to 0.164 %). At every other point the steps agree within
14.0 % (0.8 V) and 8.8 % (100 mV). The spec row model_settling (each
corner's own temperature) is missed at ff_hot, and model_settling_range
and model_small at the points above. All three stay open in
signoff/pending. The failure notes "Model short on the large step at
27 C" and "Model misses the small step where its overshoot meets the
band" record three attempts each. At tt, 27 C the fitted loop gain's
phase margin is 71.72 deg against the measured 71.43 deg, and 3 % less
p2 would give the model the transistors' overshoot of the 100 mV step.

The model's SNDR is set by noise. The sampled noise is 252 to 310 uV rms
(kT/C of the two 2 pF capacitors alone is about 64 uV at 27 C). The DC
cubic puts the third harmonic 80 to 93 dB below the tone, and the loop
gain's fall at 30 kHz lifts it by less than 2 dB. The stretch row
sndr_stretch, taken at each corner's own temperature, reads 65.10 to
67.00 dB, and the project row model_sndr holds the same 64 dB as a hard
limit, since signoff reports a stretch row without judging it. The lowest
SNDR over temperature, 65.10 dB at ff_hot and 85 C, is 1.1 dB above its
64 dB. The settling of model_settle_time is the model's prediction at
each corner's own temperature, 63.9 to 70.4 ns against the 200 ns design
target.

## 4. Planted fault

The fault quarter_bias_reference (tests/faults) gives the nbias reference
device the tail's size, which sets every NMOS current source of the stage
to a quarter of its current. On a patched clone of commit 14d2e5e the
model bench (`signoff sim ... model` at each corner) reads an SNDR of 31.1,
32.3 and 28.1 dB at tt, ss_cold and ff_hot, against the 64 dB of the
project row model_sndr, because the closed stage's DC transfer compresses (cubic
-0.52 per V^2 of the closed gain at tt, 27 C). The transistors agree: the
thd bench under the patch reaches only 1.45 to 1.48 Vpp at tt and fails
its swing check. The fault is therefore held to fail model_sndr. Under
it the model's 100 mV step stays within 1.9 to 4.1 % of the transistors,
but its 0.8 V step falls 21 to 48 % short (196 ns at tt, 27 C against
247 ns), so model_settle_time, met under the patch at 190 to 196 ns, does
not catch it.
