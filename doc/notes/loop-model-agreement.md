# Loop settling run against the model: the run was still acquiring at the step

step_mismatch_pct compares the model's PFD error after the 100 ps reference step with the
settling run's, each less its mean over the 16 cycles before the step. In the whole run of
commit 7a836c4 it was 27.2 % at typical and 32.8 % at slow, and after the step the transistor
error rose 20 to 30 ps above the model's between 0.2 and 0.3 us, on a tail slower than the
filter's R1 C1 of 254 ns suggests.

## Cause

The settling run placed fb on its ref_x4 edge at the release, but the pfd and pump give no net
charge only with fb about 14 ps (tt) and 56 ps (slow) ahead, because fb's edge is slower than
ref_x4's (see the note on the split of the held error). The loop moved fb there by a frequency
excursion whose slow part was still running at the step. Over 90 to 106 ns fb ran 177 to 208 ppm
fast at tt and 457 to 515 ppm fast at slow (old pump, first row below), where the model ran about
40 ppm slow. The model's pfd offset came from the pump bench, which drives both inputs with like
edges (0.3 ps at tt), so it had no such transient. Taking out the mean before the step removes
an offset but not a tail, and that tail is the late rise.

These were checked and left out as causes, on the same runs.

| Suspect | Found |
|---|---|
| DPA on the stepped period | ref_x4 periods 1596 to 1603 ps before and after the step, the stepped one 1697.8 ps against the model's 1696.1 ps, no code move in the window |
| Kvco's curvature | fb's frequency over 8 ns windows follows the fitted quadratic of vctrl within 20 to 40 ppm, and the model takes the same quadratic; at the peak vctrl of 0.736 V Kvco is -166.7 MHz/V against -169.8 MHz/V at the start |
| pump current | a line through the filter's charge a cycle against the PFD error from 100 to 400 ns gives 214 uA at tt and 194 uA at slow with the old pump (model 212.7 and 215.3 uA), and 196 and 304 uA with the new one (pump bench 200.3 and 301.8 uA) |
| pump trim | with the old pump the up sources' gate moved by 4.2 mV at tt and 6.5 mV at slow during the step, as the replica node swung 80 to 95 mV from vtune; with the idle node held it moves by at most 1.1 mV |

## Change

The settling run now starts from the offset at which the pfd and pump give no charge. Three short
runs of the same deck with vtune held at its start voltage, with fb on its ref_x4 edge, 20 ps
early and then at the offset that those two give, find the offset and the gain near it from the
last two. The model's step takes that offset and gain in place of the pump bench's, which stays
the model bench's source. Both are measured on blocks with vtune held, not taken from the settling
run.

| Attempt, 45 % duty | tt | slow |
|---|---|---|
| 1, fb with the div5 retimer's edges, old pump | 23.5 % | 33.7 % |
| 2, pump with its idle node held | 21.7 % | 18.7 % |
| 3, start and model offset from two runs with vtune held | 11.9 % | 18.9 % |
| 4, a third held run at the estimated offset, the gain near it | 11.9 % | 19.3 % |

The runs are the loop bench (`signoff sim`, schematic, folders build/signoff/loop_tt_1 to
loop_tt_4 and loop_slow_1 to loop_slow_4 of the branch). In attempt 3 at tt the two responses,
averaged over 20 ns, stay within 5.2 ps of each other from the step to the end, and both hold
-15.1 ps before the step. At slow the held runs with fb on its edge and 20 ps early gave
275 uA, against 304 uA from the filter's charge after the step around the 55 ps offset, so a third held run at the
estimated offset now sets the gain near it (306 uA). In attempt 4 at slow the 20 ns means stay
within 6 ps of each other, and the largest difference, 19.3 ps at 425 ns, falls on one ref_x4
edge in each reference period from 418 to 501 ns. There the pattern of the four ref_x4 periods
differs between the two runs. Its cause was not looked for.

## The pattern of the four periods

The differing pattern of the four ref_x4 periods came from the detector sampler, whose load on qa
and qb followed the select (note on the detector sampler's select load). With qa and qb buffered
inside the sampler, the loop bench at slow gave 11.3 % at 45 % duty and 11.5 % at 55 % duty
(`signoff sim`, schematic), against 20.8 and 20.4 % before.
