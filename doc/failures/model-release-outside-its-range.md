# Model stopped on a part that slews for most of the step

The first CI run with the planted fault quarter_bias_reference (every NMOS
current source at a quarter of its current) failed the faults check. At
ff_hot the faulty stage trimmed to code 1 and its 0.8 V step overshot by
only 0.015 %, because it slews for most of the step. No release offset
within the model's 0.3 V limit gives so small an overshoot, so the model
bench stopped with "no release within 0.3 V gives the overshoot 0.015%".
A run that gives no value is no catch, so the fault counted as missed,
although tt (232 ns) failed model_settle_time as planned.

Fix: where no release within the limit reaches the transistors' overshoot,
the release stays at the nearer bound and only the slew rate is fitted to
the slope. The bench prints release_at_limit, and the model's overshoot
beside the transistors'. On a scratch copy with the fault, the model bench
then ran at ff_hot (model_settle_time 181 ns, met, with the model 51 % off
the transistors there) and at ss_cold (250 ns, failed). The unfaulted part
never reaches the bound (release 36 to 46 mV a side against 150 mV).
