# DPA start at slow: register defaults too late for dtc_b

With the register defaults at 720 and 2470 (700 and 2475 in the quadrupler bench) the slow corner
failed twice. In the logic bench the B rise ramp at code 2470 ran past ref_buf falling at 44 and
45 % duty, the B fall ramp with a 0.76 ns offset ran past the next clk_logic edge at 55 and 56 %,
and the cycle in which the start codes replaced the defaults gave ref_x2 intervals of 0.68 to
1.0 ns against 1.05 ns of fixed delay and reset. On transistors at slow and 55 % duty the B fall
ramp of code 2475 outlasted the low half of ref, the B rise delay drifted from 3.22 to 3.51 ns,
and the fitted B step came out at 0.79 ps against 1.02 ps for A, so the dpa RTL on that model did
not converge.

The defaults are now 220 for A and 1640 for B, rise and fall alike, in the dpa parameters, the
logic bench, the reset test, the cosim wrapper and the quadrupler bench. B minus A is 1420 steps,
1.45 ns at slow and 0.89 ns at fast, which keeps every ref_x2 interval at least 0.23 ns above the
fixed delay and reset at the three fits of the logic bench and 44 to 56 % duty. With the slow
offset of 0.91 ns taken as after ref_buf, the B ramps end 0.21 ns before ref_buf's opposite edge
at 44 and 56 %. The quadrupler bench's code sweep now moves all four codes down together by 72,
144 and 216 steps, so it never takes B above its default or A below code 4, and the delay table
handed to the dpa RTL ends on the fitted line at codes 0 and 4095. The logic bench checks that
every ramp ends at least 0.1 ns before ref_buf's opposite edge, and its slow cases at 0.91 ns
with the detector at the edges' offset meet that from reset through convergence. The mean code after the start read is set by a new
rule, described under the DPA start's mean code.
