# DPA start at slow: register defaults too late for dtc_b

The start read now moves each default code by minus the running sum of the period errors before
it and shifts the four codes to a mean of r times the mean read (r = 1.223), and in the logic bench
it converges with no range_exhausted on the slow, typical and fast fits at dtc offsets of 0.36 and
0.76 ns and duties of 44 to 56 %. The slow cases still fail two checks that come from the register
defaults (720 and 2470 in the bench, 700 and 2475 in the quadrupler bench). With a 1.02 ps step the
B rise ramp at code 2470 runs past ref_buf falling at 44 and 45 % duty, and with the 0.76 ns offset
the B fall ramp runs past the next clk_logic edge at 55 and 56 %. The default B minus A of 1.79 ns
also leaves C minus B near 1.05 ns, so the single cycle in which the start codes replace the
defaults gives ref_x2 intervals of 0.68 to 1.0 ns against the 1.05 ns of fixed delay and reset.

The quadrupler bench at slow and 55 % duty shows the same on transistors. At the fixed code 2475
the B rise delay from the pad grew from 3.22 to 3.51 ns over seven cycles, while A rise moved by
43 ps, the sweep gave B delays of 3.064 and 3.071 ns at codes 1963 and 2219 and lost the edge at
2987, and the fitted B step came out at 0.79 ps against 1.02 ps for A. The B rise crossing sits
within a few hundred picoseconds of ref_buf falling, where the ramp's reset races its crossing.
The start read and the fitted model then see compressed, drifting B delays, and the dpa RTL on
that model did not converge (converge_us = -1, range_exhausted = 0). The fix, not made yet, is
register defaults about 300 codes lower with B minus A near 1400 codes (about 1.43 ns at slow and
0.88 ns at fast), a code sweep that stays inside that window, and a start that moves from the
defaults to the start codes in steps small enough to keep every ref_x2 interval above the fixed
delay and reset.

A second run at slow and 55 % duty with the bench's defaults lowered to 300 and 1700 (B minus A
1400 codes), and the sweep held within the codes, was not kept. In that run dtc_b was linear again
(B rise offset 0.922 ns and step 0.967 ps from the pad), the logic bench passed every hold check
with the same defaults, and the dpa RTL converged on the fitted model in 2.89 us with the four
periods within 1.3 ps. It still raised range_exhausted. The A fall code ended at 14 and the first
transistor correction asked for -18, so the bench stopped. All four edges of that run have offsets
of 0.90 to 0.92 ns at slow, not the 0.76 ns that set the window of r. The mean code times the step
is r times (1.6 ns less the detector offset), 0.83 ns here against the 0.99 ns that keeps the
earliest code above 0, and at an offset of 0.91 ns it needs r of at least 1.45, while the fast
corner allows at most 1.27. No single r serves both corners with the offsets measured here. A mean
code of c_mean plus a fixed number of steps, about 430, would keep the earliest code at least
0.13 ns above 0 at slow and the latest 0.08 ns below full scale at fast.
