# Settling run: trtol above 1 stops on a time step

The settling run is the largest single cost of CI, 22 to 37 CPU-minutes a run. The dpa's
d_cosim bridges make ngspice lower trtol from 7 to 1 for the whole deck, and at trtol 1 about a
fifth of its time points are rejected (3,167 of 15,528 in the first 200 ns at typical and 45 %
duty). The ten-cycle run sets trtol back to 7 with `set xtrtol`, so the settling run was tried
the same way.

| Deck | xtrtol | Result |
|---|---|---|
| typical, 45 % duty, whole run | 7 | stopped at 126.7 ns, "timestep too small" at vss#branch |
| fast, 45 % duty, whole run | 7 | finished, settling deck 1,253 s against 2,244 s, 13.2 ps and 60 ppm against 12.2 ps and 68 ppm |
| typical, 45 % duty, first 200 ns | 3 | finished, 42,727 iterations against 59,590 at trtol 1 |
| typical, 45 % duty, first 200 ns | 5 | stopped at 175.0 ns |
| typical, 45 and 55 % duty, whole run, T0-only preset | 3 | finished, 25.7 and 25.6 ps against 25.2 and 24.5 ps in the last whole CI run |
| slow, 45 and 55 % duty, whole run, T0-only preset | 3 | stopped at 126.4 and 126.7 ns |
| slow, 45 % duty, first 140 ns | 2 | finished, 28,674 iterations against 31,583 at trtol 1 |
| slow, 45 % duty, first 140 ns, Gear | 3 and 7 | finished, 30,582 and 28,867 iterations |

Every stop came at the first point of a reference edge, where the pwl source sets a breakpoint,
and ngspice then halved the step down to 2.5e-23 s without converging. At trtol 3 the PFD
errors of the first 200 ns at typical moved by up to 2.3 ps against trtol 1, about as much as a
step ceiling of 50 or 100 ps in place of 20 ps moved them at trtol 1 (1.8 and 2.0 ps). Those
larger ceilings took more time points, not fewer.
The cause of the stop was not found, and a setting that stops at one corner and duty but not
at another cannot be trusted for decks that change with every design change, so the settling
run keeps trtol 1. Gear integration passed the slow deck but gave PFD errors up to 7 ps apart
from the trapezoidal run at typical and saved little at slow, so it was not taken either. The
loop bench instead reads only T0 on the transistor detector for its preset (see its docstring),
which cuts about 7 of its minutes.
