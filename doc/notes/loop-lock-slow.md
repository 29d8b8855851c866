# Loop settling run at slow: lock missed by the fb input path

The lock row asks for at most 30 ps of PFD error over the last 64 cycles of the settling run. At
slow the last whole run gave 41.3 ps with the old fb source, a held offset of about 37 ps. With
the pump's idle node held at vtune that offset was expected to fall under 30 ps. It did not,
because fb now reaches the pfd with the div5 retimer's own edges, which are much slower than
ref_x4's (see the note on fb edges from the div5 retimer).

| Attempt | Change | lock_phase_error_ps | Mean PFD error | idle_offset_mv | CPU minutes |
|---|---|---|---|---|---|
| 1 | fb with the retimer's edges, old pump (idle current into the replica node) | 52.0 | -48.3 ps | 48.3 (replica node) | 16.4 |
| 2 | pump with its idle node held at vtune and make-before-break steering | 59.2 | -55.4 ps | 1.23 | 19.6 |
| 3 | settling run started at the zero-charge offset from runs with vtune held | 58.6 | -54.9 ps | 1.33 | 20.7 |
| 4 | a third run with vtune held at the estimated offset | 58.6 | -54.9 ps | 1.33 | 21.5 |

Each is the loop bench at slow and 45 % duty (`signoff sim`, schematic, folders
build/signoff/loop_slow_1 to loop_slow_4 of the branch). The frequency row was met in each, at
29.8, 15.1, 17.0 and 17.0 ppm.

The held error is now almost all input-path skew. With vtune held, the pfd and pump give no net
charge with fb 56 ps ahead of ref_x4 when both come with their own edges, against 7.2 ps when
the pump bench drives both inputs with like 40 ps edges. The pump's own part shrank with the held
idle node, but the fb path took its place. The fix lies in div5's last inverter, which drives fb
through about 5.9 kohm at slow, or in the pfd's input buffers, whose delay follows the input slew.
Neither is changed here.

A fifth attempt drove fb through three inverters after div5's resistor-loaded stage, the last
of 2.2 and 1.2 um, which brought fb's rise to 70.9 ps at typical and 101.3 ps at slow against
ref_x4's 72.4 and 101.4 ps, with divider_speed still met at 3.656 GHz at slow. On a tree that
held only that change beside the settling run of attempt 4, a first version of the stage (coupled
from the other retimer output) gave 15.7 ps at slow and 45 % duty, with the zero-charge offset
down from 56 to 13.7 ps and step_mismatch_pct at 19.2. That first version made the counter
divide by 6 from 3.53 GHz at slow in the div5 bench, so the stage was coupled from sp again. The
loop bench was not run to its end with the kept stage, nor at 55 % duty or at fast, so the stage
is not in the product yet and the lock row at slow stays open.

After the whole run of commit 75b571f the kept stage was tried on that tree (`signoff sim`,
schematic, the stage's div5.cir alone changed). At slow and 45 % duty the settling run gave
14.9 ps with fb rising in 101.3 ps (step_mismatch_pct 20.8), and the ten-cycle run a correction
ratio of 2.34 against -28.2 without the stage. At tt and 45 % duty the ten-cycle ratio fell from
1.61 to 0.67. At slow and 55 % duty the ten-cycle run's short deck stopped at 13.8 ns on a time
step at the dpa's output bridge. With vss made ngspice's ground in the ten-cycle decks, as in the
oscillator decks, the same deck ran to its end.

The stage is now in the product. In the whole run of commit b67ad6a, which also held the detector
sampler's qa and qb buffers, the figures were as below (`signoff run`, schematic).

| Corner | lock_phase_error_ps, 45 / 55 % duty | Ten-cycle correction ratio, 45 / 55 % duty |
|---|---|---|
| tt | 9.9 / 9.3 | 0.66 / 0.65 |
| slow | 13.6 / 13.8 | 2.37 / 2.22 |
| fast | 16.6 / 15.6 | 0.53 / 0.49 |

At fast fb now rises in 48.5 ps, and with vtune held the pfd and pump give no charge with fb about 8
ps behind ref_x4 (loop bench, 45 % duty). The ten-cycle ratio takes the expected charge from the PFD
error alone, so with a mean error near 16.6 ps it comes out near (16.6 - 8.1) / 16.6, and at 55 %
duty it fell under its limit of 0.5.

## Second attempt: the pfd and pump's own offset at fast

The loop bench's runs in that whole run split the held offset into its parts. The pump runs beside
the settling run drive the pfd and pump with like 40 ps edges through 100 ohm and hold vtune. They
gave no charge with fb 8.15 ps behind ref_x4 at fast, 3.91 ps behind at tt and 7.36 ps ahead at
slow, against 7.96, 2.68 and 13.49 ps in the held runs of the settling run's own deck at 55 % duty.
At fast fb and ref_x4 both rose in 50.8 ps at the pfd, and fell in 48.6 and 48.4 ps (20 to 80 % of
vdd_clk, last held run), so their input paths added only -0.2 ps there, against -1.2 ps at tt and
-6.1 ps at slow. At fast the offset was almost all the pfd and pump's own.

A deck of the pfd and pump alone, made from the pump runs' deck with like edges and vtune held,
with zero-volt probes on the two steering switches (ngspice, schematic, not kept as a bench), showed each switch carrying about 65 fC a cycle while up and
dn overlap. The up switch carried 1.71 fC more than the down switch at fast, 0.79 fC more at tt and
2.22 fC less at slow. At fast the up switch's gate turned on 4.6 ps before the down switch's and
turned off 5.7 ps after it. The sizes tried in that deck gave the charges below, into vtune a cycle.

| Change | fast | tt | slow |
|---|---|---|---|
| none | +1.71 fC | +0.79 fC | -2.22 fC |
| idle up pull-down xm53 from 1.5 to 2.25 um | -1.44 fC | -3.56 fC | -8.36 fC |
| up nor 1.5 times | +3.74 fC | +4.16 fC | +5.05 fC |
| up nor 3 times, xm53 3 um | +0.33 fC | +0.15 fC | -1.03 fC |
| up nor and its trip pull-down 2 times, xm53 2.5 um | +0.66 fC | +0.19 fC | -0.69 fC |
| up dummy xm26 from 4 to 6 um | +2.16 fC | +1.13 fC | -2.75 fC |
| down dummy xm27 from 3 to 4.5 um | +1.42 fC | +0.38 fC | -2.36 fC |
| up dummy 2 um, down dummy 4.5 um (kept) | +0.95 fC | -0.03 fC | -1.97 fC |
| up dummy 2 um, down dummy 6 um | +0.66 fC | -0.42 fC | -2.01 fC |

The up nor drives 9 um of gates against the down nor's 3 um. Made larger, with a larger xm53, it
brought the charge within 1 fC at every corner, and with the nor and its trip pull-down doubled and
xm53 at 2.5 um the loop bench's held runs at fast and 55 % duty put the zero-charge offset at
3.1 ps (`signoff sim` at commit b94c1a4, stopped after the held runs). But it did so by moving the whole up pulse earlier, by about 50 ps at slow, so that between
the two pulses' edges the idle node carried one source's current alone. In the pfd_cp bench the
idle node then sat 3.8 mV from vtune at the steering edges at fast and 6.7 mV at slow, against
0.86 and 2.36 mV before and the 3 mV that the node may be, and the nor tripled without a larger
trip pull-down took 2.42 ns to tristate the pump at slow against 2.4 ns. The nor was left as it was.

The dummies on vtune change the charge without moving a switching edge, and a smaller up dummy
lowers the charge at fast while it raises it at slow. The pump now has an up dummy of a quarter of
xm10 and a down dummy of three quarters of xm12. The figures below are `signoff sim` runs of the
schematic at commit c5175b2, against the whole run of commit b67ad6a.

| Bench, corner, duty | Figure | Before | Now |
|---|---|---|---|
| loop, fast, 55 % | zero_charge_offset_ps | 7.96 | 4.41 |
| loop, fast, 55 % | pump runs' offset with like edges | -8.15 ps | -4.54 ps |
| loop, fast, 55 % | lock_phase_error_ps, mean PFD error | 15.6, 11.2 ps | 12.2, 7.6 ps |
| loop, fast, 55 % | idle_offset_mv, model agreement | 0.30 mV, 4.8 % | 0.34 mV, 4.6 % |
| cycles, fast, 55 % | correction ratio, mean PFD error | 0.49, 16.3 ps | 0.74, 15.9 ps |
| cycles, fast, 45 % | correction ratio, mean PFD error | 0.53, 16.6 ps | 0.77, 16.0 ps |
| cycles, slow, 45 / 55 % | correction ratio | 2.37 / 2.22 | 2.13 / 1.99 |
| cycles, tt, 45 / 55 % | correction ratio | 0.66 / 0.65 | 0.86 / 0.84 |
| pfd_cp, tt / slow / fast | static phase error | 6.1 / 8.8 / 8.4 ps | 1.3 / 8.0 / 6.0 ps |
| pfd_cp, tt / slow / fast | reset pulse | 218 / 175 / 215 ps | 222 / 182 / 218 ps |
| pfd_cp, tt / slow / fast | guard, time to tristate | 1.84 / 2.15 / 1.49 ns | 1.84 / 2.15 / 1.49 ns |
| pfd_cp, tt / slow / fast | idle node from vtune at the steering edges | 1.49 / 2.36 / 0.86 mV | 1.19 / 2.14 / 0.92 mV |
| pfd_cp, tt / slow / fast | pump mismatch | 0.41 / 0.65 / 0.68 % | 0.41 / 0.65 / 0.68 % |

At fast and 55 % duty the ratio came out near (15.9 - 4.4) / 15.9, as the pfd error and the held
offset predict, and the ratio row is now met at every corner and duty with the count row met. The
pump's own part at slow did not move (-1.97 against -2.22 fC in the held deck), and the loop
bench was not run at tt or slow with the new dummies.
