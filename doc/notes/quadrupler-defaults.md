# quadrupler register defaults

The DPA keeps the mean of the four edge codes at the mean of the register defaults, so the
defaults fix where the converged edges sit at every corner. At convergence the mean delay of the
four dtcs is 0.96 ns above the earliest edge at 45 % duty and 0.64 ns above it at 55 % duty, and
the latest rising or falling edge sits 0.64 ns after the mean at either duty. The earliest code
must stay above zero, which needs the mean code times the step to reach 0.96 ns at the fast
corner, and the latest edge must cross before its input returns, which needs the dtc offset plus
the mean code times the step to stay under 2.24 ns at the slow corner. With the dtc measured
here (0.63 ps step at fast, 1.02 ps step and about 0.68 ns offset after the reference buffer at
slow) the first condition needs a mean code of at least about 1514 and the second at most about
1431, so no set of defaults converges at every corner.

The defaults are A rise 700, B rise 2475, A fall 700 and B fall 2475 (mean 1587.5, B minus A
about 1.40 ns at typical), which places the typical corner near the middle of its window and
keeps the fast corner in range. From these defaults ref_x4 keeps four rising edges a reference
period at slow and at slow with -40 C, at both duties, but the DPA reaches the end of a code at
slow and does not converge. A dtc offset of about 0.5 ns or less at slow, with the step ratio
between slow and fast near the 1.54 of the kit's R.C spread, opens the window. Another way is for
the DPA to set the mean code from its start-up reading of the four periods, so that the mean delay
no longer depends on the corner.
