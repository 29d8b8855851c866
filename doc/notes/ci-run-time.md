# CI over its 100 minutes

The clean-clone CI run of commit 4bdc654 less its last README and logic-bench edits took 7,542 s on
8 cores, about 850 CPU-minutes of benches and 675 s of faults after them. Most of it is in three
decks that each bench runs once a corner and duty. In `signoff sim` runs on the schematic at typical
and 45 % duty these were the settling run (20.5 of the loop bench's 24.3 CPU-minutes), the ten-cycle
run (620 s for its full run and 194 s for its short run, of 14.9 CPU-minutes) and the detector's
three replay decks (295, 343 and 294 s, of 16.8 CPU-minutes). Around them, the same quadrupler code
sweep (about a minute) ran in five benches at each corner and duty, and the oscillator fit in three.

## Tried and not taken

Each figure below comes from a `signoff sim` run on the schematic, or for the step ceilings from
ngspice on the code sweep deck of such a run with only its `tran` line changed.

| Change | Deck, typical, 45 % duty | Effect | Why not taken |
|---|---|---|---|
| step ceiling 6.4 ps instead of 3.2 ps | ten-cycle short run | 4,051 points, 595 rejected, against 5,790 and 54; transient 121 s against 124 s | no time saved |
| reltol 1e-3 instead of 1e-4 | detector, whole bench | 8.9 CPU-minutes against 16.8; readings moved by 1 to 3 codes, error after DPA 0.67 ps against 0.26 ps, 7 start-edge cases of 9 against 8 | a shift of up to 3 steps is as large as the 3 ps that the period monitor row allows (see also the note Detector bench: run cost) |
| reltol 3e-4 | detector, read before DPA | 250 s against 295 s | little saved |
| step ceiling 20 ps instead of 10 ps | quadrupler code sweep | 29 s against 68 s, 4,528 points against 8,857; at the defaults the periods moved by up to 0.42 ps, the fitted paths by up to 1.8 ps and the steps by up to 0.2 % | at 10 ps the ceiling alone accounts for 8,628 of the 8,857 points, so the edge times follow the ceiling and the figures move with it |
| step ceiling 40 ps | quadrupler code sweep | 24.5 s; the fitted paths moved by up to 8.7 ps | as above |

## Shared decks

From commit 7a836c4 to commit 850b29c a deck that named the files it wrote ran once for all benches
of a checkout, and the other benches took its log and files from a store under build. That store
was a cache of results shared between benches, which the project's rules forbid, so it has gone
and every bench runs every deck it reads. The regulator fault, aimed in the same change at the
regulator's rejection row, stays so aimed. It takes that row from 29.0 dB (whole run of commit
7a836c4) to 9.0 dB at slow (a `signoff sim` run of the regulator bench on a patched copy), both
on the schematic, so its rerun is the regulator bench at one corner (under a minute) instead of
the model bench.

The store took a deck when another bench had run the same circuit at the same corner, and at the
same duty where the deck depends on it. With the store in place and empty, none of the three
benches measured below took a deck from it, so none of them runs a deck twice for itself. The
decks that recur between benches are these, with their cost in those runs.

| Deck | Benches that run it | Cost at typical | Runs in a whole run | Runs saved by the store | CPU-minutes saved |
|---|---|---|---|---|---|
| quadrupler code sweep, 13 reference periods | quadrupler, detector, model, loop, cycles, at each corner and duty | 59 to 73 s | 30 | 24 | 26.4 |
| six periods at the converged codes, and six after the first correction | quadrupler, model | 23 to 35 s | 24 | 12 | 6.3 |
| three periods at the converged codes | detector, loop | 14 to 17 s | 12 | 6 | 1.6 |
| oscillator fit, nine runs of 6 ns | model, loop, cycles, at each corner and either duty | 29 to 31 s | 18 | 15 | 7.5 |
| pump leakage, the two pfd and pump charge runs and the filter | model, and the loop's model step, at each corner and either duty | 21 s | 12 | 9 | 3.2 |
| Total | | | | 213 decks | about 45 |

An oscillator fit is nine decks and a pump and filter set four, so the 24 sweeps, 12 six-period
runs, 6 three-period runs, 15 fits and 9 sets come to 213 decks. A deck's cost is the time from its
writing to the end of its log, on one core, in the `signoff sim` runs below of the quadrupler,
detector and model benches at typical and 45 % duty on the schematic, and the saving takes the mean
of those runs. The first column was run on commit c97f8b6 with its store emptied before each bench,
the second on commit 5d53db8, without the store. Both printed the figures of the README's whole run.
The machine was shared with other work, which moved the same deck's time by up to a third between
runs.

| Bench, typical, 45 % duty | CPU-minutes, store in place and empty | CPU-minutes, store gone | Figures |
|---|---|---|---|
| quadrupler | 2.30 | 2.11 | spread 1324.4 ps at the defaults and 0.91 ps after DPA, 4 edges |
| detector | 15.78 | 16.92 | monitor error 9.04 ps, 0.26 ps after DPA alone |
| model | 5.76 | 6.61 | jitter 274 fs, spurs -115, -143 and -170 dBc, cold start 29.3 us |

## The whole run without the store

The benches' own cpu_minutes in the whole run of commit 850b29c added up to about 503 CPU-minutes,
for a spec check of 3,380 s and faults of 406 s. The single runs above lie within or near what the
same benches printed in that run (14.0 to 18.3 CPU-minutes for the detector, 0.0 to 3.4 for the
quadrupler and 1.5 to 5.3 for the model), so the machine ran at about the same speed. Adding the 45
CPU-minutes of decks that the store took gives about 548 CPU-minutes. Scaled from that run, the spec
check would take about 3,680 s, and the whole CI run with its faults about 4,090 s (68 minutes).
Spread evenly over 8 cores with nothing gained from the run's order, the 548 CPU-minutes take 68
minutes, or 75 with the faults. No deck was cut, because each cut tried above moves a figure and
either way CI stays under its 100 minutes without the store.

The estimate rests on four things. The decks' costs at typical stand for all three corners. The
count of 213 decks comes from the benches' code, while the run of commit 850b29c reported 174
taken. That difference was not traced, and it can only make the estimate high. The loop and
cycles benches are taken as they stand at commit c97f8b6. The logic bench's 9 CPU-minutes were
measured alone on the tree of commit 4bdc654.
