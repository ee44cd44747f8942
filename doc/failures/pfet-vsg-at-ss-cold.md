# Standard PMOS has no headroom at ss_cold

The first sizing used pfet_01v8 for the stage-1 loads and the second stage,
as the plan's headroom estimate of one PMOS VSG (about 0.8 V) below vdd
assumes. A gm/ID sweep of the kit models (ss, -40 C) showed that pfet_01v8
at L = 0.5 to 2 um carries under 1 uA per um of width below 1.2 V of VSG.
With vdd at 1.62 V, the stage-1 outputs would then sit near 0.4 V, below the
input pair's drains.

Fix: the loads, their cascodes, the second stage and the CMFB mirror use
pfet_01v8_lvt, which needs 0.75 to 0.8 V of VSG at ss_cold for the same
current density. The stage-1 outputs sit 0.8 V above vss there, which
leaves the lvt pair 0.45 V of VDS (operating point at ss, 1.62 V, -40 C, in a
development deck of the first cut).
