# Power-down leakage through the off bank units at ff, 85 C

The first power-down circuit pulled o1p, o1n, cmi and pcasc to vdd and
nbias to vss, and opened the reference path. In a transient with en high,
low, then high (held 0.2 V input, code 4, schematic, a prototype deck of
the powerdown bench) the macro drew 0.020 uA at tt, 27 C but 3.04 uA at
ff, 1.98 V, 85 C, against the 1 uA of the power-down row. An operating
point with en low gave the same 3.04 uA, and 5.48 uA at code 0.

The device currents of that operating point showed the path. With o1 at
vdd, the lvt pfet of an off unit's transmission gate has its gate at vdd
and its source at o1, so no gate drive holds it off, and at ff, 85 C a
10/0.35 device leaks about 1 uA with 1.1 V across it. The unit's shunt,
which ties the off plate to z, then closes the path through Rz to the
output and the feedback network. Each off unit of each bank added its
share, so code 0 was worst. M5, the other expected leak, drew 0.08 uA a
side.

Fix: each shunt returns to z through a second nfet_01v8 (1/0.15) gated by
en. In power-down the off plate then floats up to o1 and carries no
current, while in operation the shunt works as before. The same operating
point then reads 0.148 uA at codes 0, 4 and 7, of which the two M5
devices leak 0.13 uA and the pfets of bias that feed the diodes on nbias
and ncasc 0.016 uA.
