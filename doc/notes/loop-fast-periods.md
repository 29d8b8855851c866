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

The quadrupler bench's own decks find their operating point without these holds, and the last
whole run's logs show the same midway latch (q at 0.49 to 0.53 V) in its sweeps at slow and in
its mismatch samples at typical, the runs whose delays drifted through the code sweep. Those
decks are not changed here.

With the new start, the loop bench at fast (`signoff sim`, schematic, one run a duty) met the
lock rows with 9.2 and 9.4 ps and 49.4 and 49.8 ppm at 45 and 55 % duty (46.3 and 52.4
CPU-minutes). The first ten-cycle run at fast with the new start, at 55 % duty, gave a count
error of 0 but a correction ratio of -4.70 with a mean PFD error of -1.9 ps (30.3 CPU-minutes). There the four ref_x4 periods at the RTL's codes were
1618, 1568, 1631 and 1583 ps, and the bench had placed only the first edge after start-up 20 ps
ahead of fb, so the errors of the other edges summed to almost nothing and the pump's own charge
each cycle set the ratio. The bench now places the 20 ps on the mean of the four edges of one
reference period, from a short run three PFD periods longer. With that, the ten-cycle runs at fast gave a
count error of 0, correction ratios of 2.24 and 2.40 and mean PFD errors of 12.6 and 12.5 ps at
45 and 55 % duty (33.8 and 33.1 CPU-minutes).
