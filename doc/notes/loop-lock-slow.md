# Loop settling run at slow: lock held by the fb input path

The lock row asks for at most 30 ps of PFD error over the last 64 cycles of the settling run. At
slow an earlier whole run gave 41.3 ps with the old fb source, a held offset of about 37 ps. With
the pump's idle node held at vtune that offset was expected to fall under 30 ps. It did not,
because fb now reaches the pfd with the div5 retimer's own edges, which are much slower than
ref_x4's (see the note on fb edges from the div5 retimer).

| Attempt | Change | lock_phase_error_ps | Mean PFD error | idle_offset_mv | CPU minutes |
|---|---|---|---|---|---|
| 1 | fb with the retimer's edges, old pump (idle current into the replica node) | 52.0 | -48.3 ps | 48.3 (replica node) | 16.4 |
| 2 | pump with its idle node held at vtune and make-before-break steering | 59.2 | -55.4 ps | 1.23 | 19.6 |
| 3 | settling run started at the zero-charge offset from runs with vtune held | 58.6 | -54.9 ps | 1.33 | 20.7 |
| 4 | a third run with vtune held at the estimated offset | 58.6 | -54.9 ps | 1.33 | 21.5 |
| 5 | div5's fb stage with edges like ref_x4's | 15.7 | -12.1 ps | 1.32 | 15.1 |

Each is the loop bench at slow and 45 % duty (`signoff sim`, schematic). Attempts 1 to 4 are
folders build/signoff/loop_slow_1 to loop_slow_4 of their branch, and attempt 5 ran on a copy of
the tree of commit 2c346b4 with only div5 changed. The frequency row was met in each, at 29.8,
15.1, 17.0, 17.0 and 17.1 ppm.

With the old fb stage the held error was almost all input-path skew. With vtune held, the pfd
and pump gave no net charge with fb 56 ps ahead of ref_x4 when both came with their own edges,
against 7.2 ps when the pump bench drives both inputs with like 40 ps edges. div5's last inverter
drove fb through about 5.9 kohm at slow, and the pfd's input buffers' delay follows the input slew.

In attempt 5 fb ends in inverters like the xor_gate's output (see the note on div5 fb edges into
the pfd). fb rose in 101.9 ps and fell in 98.7 ps through 3.90 kohm, against ref_x4's 101.4 and
94.0 ps, the zero-charge offset with vtune held fell to -13.7 ps, and the lock row is met at slow,
with step_mismatch_pct at 19.2 %. That run used the stage's first version, coupled from sn with two
inverters, which the div5 bench later failed at speed, and it ran on the tree of the earlier
attempts with only div5 changed. On the merged tree the loop bench stops in its oscillator fit,
where the band 0 deck at 0.6 V of the oscillator on its own rail ends with a time step too small
at tt and at slow, so the lock row has no figure there yet. The 55 % duty was not run.
