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
