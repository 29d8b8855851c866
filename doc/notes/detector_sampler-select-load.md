# Detector sampler: a load on qa and qb that followed the select

In the settling runs of the whole run of commit 75b571f (loop bench, schematic, 45 % duty) the
four ref_x4 periods spread by 6.7 to 26.7 ps at tt and 12.4 to 37.5 ps at slow, read in windows of
eight logic cycles, against 0.9 ps in the quadrupler bench. The spread changed in pairs of windows
that match the dpa's sixteen logic cycles on each select. The same settling runs set the largest
difference from the model's step response, which falls on single ref_x4 edges.

## Cause

The sampler's state match took qa and qb straight into its two exclusive-nor gates, whose
transmission gates pass qa while parity is high and qb while sel1 is high. The load that the
doubler's dtcs drove, and the charge taken from qa and qb at each edge, therefore changed with the
select. Short runs of the quadrupler bench's deck at tt and 45 % duty, with the period detector on
ref_x4, qa and qb and the dpa RTL in tracking, gave a spread of 3.1 to 18 ps by select, T0 moving
by 12.5 ps and T3 by 13 ps between selects. The pattern stayed with the detector on its own bias
and with its ramp current off, and went when qa and qb reached the detector through inverters.

## Fix

qa and qb now drive one small inverter each inside the sampler, and the match gates take the
inverted signals with parity and sel1 inverted in turn, so the logic is unchanged and the load on
qa and qb is the same at every select. Four MOSFETs are added.

| Run, schematic | Before | With the inverters |
|---|---|---|
| loop bench, slow, 45 % duty: step_mismatch_pct | 20.8 % | 11.3 % |
| loop bench, slow, 45 % duty: lock_phase_error_ps | 14.9 ps | 13.6 ps |
| detector bench, tt, 45 % / 55 % duty: error after DPA | 1.31 / 0.94 ps | 1.31 / 0.94 ps |
| detector bench, tt, 45 % / 55 % duty: error before DPA | 8.52 / 8.98 ps | 8.52 / 8.78 ps |

The loop figures are `signoff sim` of the loop bench, the first on the tree of commit 75b571f with
div5's fb output stage and the second on the tree with this change. The quadrupler bench at tt
and 45 % duty printed the same spread after DPA, 0.91 ps, because its deck holds no detector.
