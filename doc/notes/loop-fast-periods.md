# Loop decks at fast: ref_x4 periods far from the detector's readings

At fast, the settling run stopped in its alignment run with "reference and feedback edges do not
run at one period". The preset came from the transistor detector's readings of the transistor
quadrupler at the dpa RTL's codes (1649, 1719, 1629 and 1738 at 45 % duty, about 70 steps apart),
and the one correction moved the codes to 325, 2916, 837 and 3461. In the loop deck the four
ref_x4 periods at those codes were 1438, 1735, 1457 and 1779 ps. The ten-cycle run at fast, which
starts from the RTL's codes without the read, showed the same: a correction ratio of -1.66 at
45 % duty with a mean PFD error of -5 ps, and a count error of 1 at 55 % with a mean PFD error of
-178 ps.

The codes reached the banks as scheduled, and the supply sat at 1.105 V in both decks. The
periods were not steady: the short ones grew by about 20 ps every reference period (1416, 1438,
1457 ps), so the dtcs were still recovering when the alignment measured them. The loop decks
hold the slow nodes by .ic from blocks solved alone, and one dtc stands for all four. At fast the
operating point of that dtc came out with its latch midway (q and qb at 0.52 V) and its current
source off, src at vdd_clk. Each dtc of the deck started there. At the first edge src fell from
1.10 to 0.67 V, which pulled each bias_local down through the source's gate-drain capacitance
from 0.417 to 0.390 V, and by 16 ns it had come back only to 0.404 V. The ramp current was
therefore a few percent high and still falling, so the B edges, whose codes are about 2,600
steps longer than the A edges, came about 150 ps early. At typical the same operating point had
found the latch low, which is why the typical runs agreed with the readings.

The dtc alone is now solved by a short transient whose own operating point holds q low and qb at
vdd_clk, the state of a low input, and the deck starts from its last point. In the same
alignment run at fast and 45 % duty (scratch script, the preset above, the same run folder's
kit files) bias_local then stays at 0.420 V and the periods are 1608, 1594, 1606, 1593, 1606 and
1595 ps, and the alignment finds its delay. The old start rerun in the same script gave the 1438
to 1779 ps above, about 1.1 CPU-minutes each.
