# THD taken below full swing

The thd bench drove the inputs with a fixed 0.4 V differential peak. The
gain from the source is not 2 but about 1.94, because the 200 Ohm source
adds to the 8 kOhm Rin, so the outputs swung 1.553 to 1.558 Vpp instead of
the 1.6 Vpp at which the specification states THD. Distortion rises with
the swing, so every THD figure read low. The worst
point, ss_cold at 85 C, was reported as -74.34 dB (sign-off run of commit
8092329).

Fix: the deck measures the gain from the source at 100 kHz with an AC
analysis before the transient and sets the source amplitude to
0.8 V / gain, at every corner and temperature. thd.py prints the
differential peak-to-peak swing over the analysed periods (output_vpp) and
fails outside 1.584 to 1.616 V, and the project row thd_swing holds the
same window. With the old fixed drive, thd.py now fails at every point of
tt and ss_cold (1.5526 to 1.5578 Vpp).

The figures at a measured 1.6 Vpp are below (`signoff sim
signoff/riecomp.toml thd` at each corner, commit 8b11f5c, extracted ota).

| Corner | Gain from the source | Swing | THD -40 C | 27 C | 85 C |
|---|---|---|---|---|---|
| tt | 1.9409 to 1.9422 | 1.5997 to 1.5999 V | -89.57 dB | -86.74 dB | -83.68 dB |
| ss_cold | 1.9465 to 1.9481 | 1.5993 to 1.5997 V | -81.45 dB | -76.96 dB | -73.30 dB |
| ff_hot | 1.9322 to 1.9328 | 1.5995 to 1.5999 V | -90.08 dB | -86.85 dB | -80.19 dB |

The thd and thd_stretch rows are still met. With vocm moved by the worst
output common-mode error of the mismatch run (77.3 mV), the ss_cold figures
at 1.6 Vpp are as follows (`--at vocm=...`, same commit, outside CI).

| vocm | THD -40 C | 27 C | 85 C |
|---|---|---|---|
| 0.8227 V | -85.98 dB | -82.45 dB | -79.27 dB |
| 0.9773 V | -74.33 dB | -69.21 dB | -65.45 dB |

With vocm 77.3 mV high, 85 C misses the specification's -66 dB by 0.55 dB,
where the figure taken below full swing (riecomp, section 2) was -66.6 dB. This case is not a
row of the sign-off, and stays open for the output common-mode accuracy and
headroom work (riecomp architecture, section 5).
