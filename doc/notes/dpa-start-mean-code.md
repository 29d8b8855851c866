# DPA start: no single ratio for the mean code

The start read set the mean edge code to M = r times the mean read, with r = 1.223. The mean read
is 1.6 ns less the detector's offset over its step, so M times the step is r times (1.6 ns less
the offset). On transistors at slow the four edges have offsets of 0.90 to 0.92 ns from the pad,
which gave 0.83 ns against the 0.96 ns that keeps the A fall code above 0 at 55 % duty, and the
run ended with the A fall code at 14 and range_exhausted set. An offset of 0.91 ns needs r of at
least 1.45, while the latest code at fast (offset 0.36 ns, step 0.63 ps, 2.57 ns of full scale)
allows at most 1.27.

The rule is now M = r times the mean read plus K, with K a register input beside r. The defaults
r = 217/256 (0.848) and K = 560 steps were chosen from the dtc fits so that M times the step is
about 1.14 ns at slow and 1.39 ns at fast, in windows of 0.99 to 1.30 ns at slow (earliest code
above 0, latest ramp before ref_buf's opposite edge at 44 and 56 %) and 0.99 to 1.58 ns at fast
(latest code inside full scale). In the logic bench the earliest converged code at slow with a
0.91 ns offset is 162 to 204 and the latest at fast with a 0.36 ns offset is 3772. The window at slow is only 0.31 ns
wide, and a detector offset 0.1 ns off the edges moves M by 0.085 ns. With the detector 0.1 ns
faster than edges whose 0.91 ns offset is taken after ref_buf, the B ramps end 0.054 ns before
ref_buf's opposite edge against the bench's 0.1 ns, and those two cases are listed misses. The
measured 0.91 ns is from the pad, so the buffer's delay adds to that margin on silicon.

On transistors (quadrupler bench, schematic, slow) the nominal runs met the period spread at both
duties, 1.10 ps at 55 % and 2.04 ps at 45 %, after the bench's two correction passes. The first
mismatch sample at 45 % did not. Its edges had offsets of 0.94 to 0.98 ns from the pad, the dpa
RTL put B rise at code 1759 and the passes at 1812, which crosses about 0.1 ns before the pad
falls, and the three runs moved the periods from 120 ps off to 7.37 ps of spread without
settling. With offsets near 0.95 ns the window at slow and 45 % duty is about 0.34 ns wide before
any margin, so the mean code alone cannot buy margin at both ends there. A smaller dtc offset at
slow is what opens it.
