# Quadrupler: mismatch samples after the register defaults were lowered

The register defaults moved from 700 and 2475 to 220 and 1640, and the start read's mean code from
r times the mean reading to r times the mean reading plus K, so that the DPA converges at slow. In
the whole run of that tree the nominal period spread after DPA is met at every corner (2.04 ps at
slow and 45 % duty, the worst), but every mismatch sample at typical ends the dpa RTL's start on
its fitted model with range_exhausted and 530 to 720 ps of spread. The bench's two transistor
passes then leave 1.1 to 15.2 ps, and 6 of the 10 samples exceed 4 ps. In sample 2 at 55 % duty
the RTL put the A fall code at 11, at the bottom of the bank, and its fit of the B fall edge gave
an offset of 1.16 ns and a step of 0.51 ps against about 0.8 ps for the others, so the sweep around
the lower defaults no longer fits the mismatched banks. With the earlier defaults the worst sample
gave 1.75 ps.

The same defaults also made the detector's readings before DPA worse. At the new defaults the four
periods at typical are up to 1.3 ns apart, and the reading errors before DPA are 9.7 and 20.9 ps
at 45 and 55 % duty, against 0.97 and 2.74 ps at the earlier defaults. After DPA they are 0.36 and
0.73 ps. Both rows stand in signoff/pending. The fix is not made yet. It needs defaults that keep
every period above about 1.35 ns at slow (so the detector decodes them) while the A codes stay
clear of 0 under mismatch, which the present DTC offset at slow leaves little room for.
