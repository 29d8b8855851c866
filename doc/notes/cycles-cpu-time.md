# Ten-cycle run: four times the expected CPU time

The ten-cycle run of the whole transistor deck took about 38 CPU-minutes at typical, where 681
MOSFETs at the planned 33 us a MOSFET and a time point, over the full run's 84.5 ns at the 3.2 ps
ceiling, predict about 10. `rusage all` in the control block, on the bench's own decks at typical, split the difference
into five parts.

- The fit, the converged codes with one transistor pass and the blocks' operating points take
  4.1 to 4.5 CPU-minutes before any whole-deck run.
- Each of the three runs (two alignment runs and the full run) found its operating point by
  dynamic gmin stepping, in about 1,100 to 1,600 iterations and 130 to 210 s. An iteration of
  the operating point loaded the devices in about 100 ms against 10 ms in the transient, a
  difference whose cause was not found.
- The runs simulated 137 ns for the 64 ns of the ten cycles, because each started with 20 ns of
  start-up and each alignment run added 6.4 ns.
- The d_cosim bridges of the logic make ngspice lower trtol from 7 to 1 for the whole deck. In
  26 ns of the deck held off this gave 11,288 time points, 1,548 of them rejected (434 a
  nanosecond, 2.3 ps apart on average), against 8,311 with 55 rejected when trtol is set back
  to 7 with `set xtrtol=7`.
- A time point took 36 to 42 ms, with 3.4 to 3.5 Newton iterations, about 15 us a MOSFET and an
  iteration against the 10 us of the small deck. The deck also holds 81 kit resistors, which
  are OSDI models too, and the 16 MOSFETs of the fabric load, which the count leaves out.

The bench now starts the full run's operating point from `.nodeset` guesses read from the
alignment run's initial transient solution, which converges in 14 iterations and 2.5 s and
leaves the divider's latches in the states that the alignment run found. Start-up is 10 ns. In
the 26 ns run the tank frequency held within 20 ppm from 2 ns, and the fb period was within 0.3
ps of its final 1599.85 ps from 9.2 ns, while ref_x4 runs from about 6 ns plus the alignment
delay. One alignment run replaces two. The vtune correction it gives is a few millivolts (89 ppm
at fb at 55 % duty), and because the pump is off and the tank runs from the start, the bench
moves the fb edge by the frequency ratio (1 ps there). It prints the first PFD error after
release, 21.8 ps at 55 % duty and 22.0 at 45 % against the 20 ps aimed at. trtol goes back to 7
while the 3.2 ps ceiling stays. Over 8 PFD cycles after release at 55 % duty the filter charge
with trtol 7 was within 1.5 % of that with trtol 1, and the ratio 1.31 against 1.37. The tank
frequency came out 233 ppm lower, close to the 340 ppm that the trapezoidal rule's frequency
error predicts for the larger mean step, and the vtune correction takes it up.

In the bench at typical the alignment run took 16,567 iterations (1,568 of them in the
operating point) and the full run 87,789 for 25,132 time points, 104,000 in all. The former runs
needed about 204,000, which is 137 ns at the 1,450 iterations a nanosecond of the 26 ns run and
three operating points. The bench printed 28.7 CPU-minutes at 55 % duty and 27.6 at 45 %, prep
included. A first run of the same work at 55 % duty printed 24.5, so the machine's load moves
the figure by about a sixth. The alignment run's operating point is now the largest part
that does no simulating, about 150 to 190 s.
