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

The figures below come from `signoff sim signoff/riecomp.toml model
--corner C` for tt, ss_cold and ff_hot at commit 14d2e5e, on the extracted
ota. The CI run of commit 976c289 printed the same figures. The parameters
are the following.

| Corner | Temp | Code | fu, fit | p2 | Zero | pf | SR | Lag a side |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 4 | 13.14 MHz | 61.3 MHz | 968 MHz | 119.0 MHz | 22.59 V/us | 31.9 mV |
| tt | 27 C | 4 | 11.41 MHz | 48.3 MHz | -4321 MHz | 120.7 MHz | 22.60 V/us | 43.2 mV |
| tt | 85 C | 4 | 10.26 MHz | 42.0 MHz | -741 MHz | 119.9 MHz | 22.73 V/us | 51.3 mV |
| ss_cold | -40 C | 3 | 12.67 MHz | 58.8 MHz | 355 MHz | 103.6 MHz | 21.62 V/us | 28.8 mV |
| ss_cold | 27 C | 3 | 11.06 MHz | 45.4 MHz | 515 MHz | 105.5 MHz | 21.79 V/us | 41.4 mV |
| ss_cold | 85 C | 3 | 9.98 MHz | 39.1 MHz | 876 MHz | 104.9 MHz | 22.00 V/us | 50.5 mV |
| ff_hot | -40 C | 5 | 13.87 MHz | 62.9 MHz | -1051 MHz | 140.0 MHz | 24.03 V/us | 36.2 mV |
| ff_hot | 27 C | 5 | 11.98 MHz | 50.7 MHz | -389 MHz | 142.1 MHz | 23.84 V/us | 46.8 mV |
| ff_hot | 85 C | 5 | 10.71 MHz | 44.3 MHz | -262 MHz | 141.2 MHz | 23.82 V/us | 54.3 mV |

A negative zero frequency is a right-half-plane zero. With the summing
nodes' pole taken out, the OTA's own zero lies at 260 MHz or beyond, and
either side, because Rz with its gate nearly equals 1/gm5. The lag a side,
SR/p2 - tz SR - vr over two, is the output's distance behind the Miller
capacitor while the pair slews. It is 29 to 54 mV, of which vr is 4 to
8 mV, so the linear terms carry most of it. The design review (finding P1)
explains its sign: o1 must move further for M5 to carry the load and
Miller current than the drop across Rz.

The predictions against the transistors' own steps are below.

| Corner | Temp | 0.8 V step, transistors | Model | Error | Overshoot, transistors / model | 100 mV step, transistors | Model | Error | Overshoot, transistors / model | SNDR |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 60.2 ns | 64.8 ns | 7.6 % | 0.071 / 0.008 % | 41.1 ns | 42.6 ns | 3.7 % | 0.081 / 0.032 % | 67.05 dB |
| tt | 27 C | 81.0 ns | 65.4 ns | 19.3 % | 0.187 / 0.057 % | 63.8 ns | 61.3 ns | 4.0 % | 0.260 / 0.198 % | 65.97 dB |
| tt | 85 C | 88.2 ns | 80.0 ns | 9.3 % | 0.250 / 0.104 % | 71.9 ns | 70.1 ns | 2.5 % | 0.367 / 0.323 % | 65.18 dB |
| ss_cold | -40 C | 63.1 ns | 68.2 ns | 8.2 % | 0.069 / 0.005 % | 42.8 ns | 45.6 ns | 6.5 % | 0.088 / 0.020 % | 66.94 dB |
| ss_cold | 27 C | 85.1 ns | 67.5 ns | 20.7 % | 0.221 / 0.060 % | 67.6 ns | 63.8 ns | 5.5 % | 0.316 / 0.200 % | 65.78 dB |
| ss_cold | 85 C | 92.8 ns | 85.0 ns | 8.4 % | 0.321 / 0.121 % | 75.8 ns | 73.2 ns | 3.5 % | 0.458 / 0.352 % | 64.88 dB |
| ff_hot | -40 C | 67.2 ns | 58.4 ns | 13.1 % | 0.122 / 0.032 % | 50.5 ns | 48.0 ns | 4.9 % | 0.166 / 0.129 % | 67.03 dB |
| ff_hot | 27 C | 77.7 ns | 60.2 ns | 22.5 % | 0.230 / 0.097 % | 60.9 ns | 59.8 ns | 1.7 % | 0.351 / 0.340 % | 65.92 dB |
| ff_hot | 85 C | 84.8 ns | 79.7 ns | 6.0 % | 0.274 / 0.140 % | 68.4 ns | 67.4 ns | 1.4 % | 0.432 / 0.443 % | 65.04 dB |

The 100 mV step, where the pair barely leaves its linear range, agrees
within 1.4 to 6.5 % at every point, against the 15 % of the project row
model_small. The 0.8 V step is a prediction at every point, since no
parameter was fitted to it, and it misses 15 % at 27 C at every corner
(19.3 to 22.5 %). There the transistors overshoot by 0.19 to 0.23 % and
settle when the overshoot decays into the 0.1 % band, while the model
overshoots by 0.06 to 0.10 % and settles at its first entry. The spec row
model_settling (each corner's own temperature) is missed at tt, and
model_settling_range at 27 C at every corner. Both stay open in
signoff/pending. The failure note "Model short on the large step at 27 C"
records the three attempts to close the gap and what the transistors'
pins show.

The model's SNDR is set by noise. The sampled noise is 252 to 313 uV rms
(kT/C of the two 2 pF capacitors alone is about 64 uV at 27 C). The DC
cubic puts the third harmonic 78 to 92 dB below the tone, and the loop
gain's fall at 30 kHz lifts it by less than 2 dB. The stretch row
sndr_stretch, taken at each corner's own temperature, reads 65.04 to
66.94 dB, and the project row model_sndr holds the same 64 dB as a hard
limit, since signoff reports a stretch row without judging it. The lowest SNDR over temperature, 64.88 dB at ss_cold and 85 C,
is 0.9 dB above its 64 dB. The settling of model_settle_time is the
model's prediction at each corner's own temperature, 65.4 to 79.7 ns
against the 200 ns design target.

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
