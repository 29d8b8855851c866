# CI over its 100 minutes

The clean-clone CI run of the tree before this change (commit 4bdc654 less its last README and
logic-bench edits) took 7,542 s on 8 cores, about 850 CPU-minutes of benches and 675 s of faults
after them. Most of it is in three decks that each bench runs once a corner and duty. In
`signoff sim` runs on the schematic at typical and 45 % duty these were the settling run
(20.5 of the loop bench's 24.3 CPU-minutes), the
ten-cycle run (620 s for its full run and 194 s for its short run, of 14.9 CPU-minutes) and the
detector's three replay decks (295, 343 and 294 s, of 16.8 CPU-minutes). Around them, the same
quadrupler code sweep (about a minute) ran in five benches at each corner and duty, and the
oscillator fit in three.

## Tried and not taken

Each figure below comes from a `signoff sim` run on the schematic.

| Change | Deck, typical, 45 % duty | Effect | Why not taken |
|---|---|---|---|
| step ceiling 6.4 ps instead of 3.2 ps | ten-cycle short run | 4,051 points, 595 rejected, against 5,790 and 54; transient 121 s against 124 s | no time saved |
| reltol 1e-3 instead of 1e-4 | detector, whole bench | 8.9 CPU-minutes against 16.8; readings moved by 1 to 3 codes, error after DPA 0.67 ps against 0.26 ps, 7 start-edge cases of 9 against 8 | a shift of up to 3 steps is as large as the 3 ps that the period monitor row allows (see also the note Detector bench: run cost) |
| reltol 3e-4 | detector, read before DPA | 250 s against 295 s | little saved |

## Fix

A deck that names the files it writes runs once for all benches of a checkout. `benches/spice.py`
keys it by what it simulates (its own lines and the subcircuits that it reaches, without comments,
its title or the names of its output files) and keeps the first run's log and files under
build/shared_decks. Another bench with the same key waits on a file lock and takes them. The
model bench at typical and 45 % duty printed the same figures with and without shared decks, in
5.95 against 6.51 CPU-minutes (two `signoff sim` runs on the schematic). The regulator fault is
aimed at the regulator's rejection row, which it takes from 29.0 dB (whole run of commit 7a836c4)
to 9.0 dB at slow (a `signoff sim` run of the regulator bench on a patched copy), both on the
schematic, so its rerun is the regulator bench at one corner (under a minute) instead of the model
bench.

The next whole run, of commit 7a836c4, took 4,428 s, with the same figures. It took 174 decks from
the store, whose first runs took about 45 CPU-minutes. The rest of the drop is the machine, which
ran the unchanged work about 1.5 times as fast, so on the earlier machine the run would still take
about 110 minutes.
