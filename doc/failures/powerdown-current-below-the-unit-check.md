# Power-down current taken for a unit slip

The powerdown bench prints idd_pd_ua, and the row powerdown_current holds
it to 1 uA. Run alone at ss_cold, -40 C on the schematic, the bench
printed idd_pd_ua = 0.0009873 and signoff refused to judge the row: "it
seems not to be printed in uA". signoff reads a value between 1e-7 and
1e-3 of a limit in uA as one printed in A or nA. The current there is
about 1 nA (0.0013 uA at tt, -40 C), so the value is right.

Fix: the bench's entry lists idd_pd_ua under as_printed, with the reason
beside it. In a run over every corner the row's largest value (0.28 uA at
ff_hot, 27 C) would have passed the check, but a single cold point, as a
fault run or a crossing might use, would not.
