# Detector bench at slow: wrong reads at the register defaults, no converged codes

At slow and 45 % duty the transistor quadrupler at the register defaults gives periods of 1544.8,
1303.8, 1571.4 and 1980.0 ps, and the detector read them as 687, 458, 689 and 695. T2 and T3
are misread by about 25 and 430 steps. The state decode samples qa and qb on ref_x4 falling,
and after the B edge qa falls 33 ps before the ref_x4 falling edge that should still see the
old state. The short T1 of 1.30 ns is less than the slow corner's ref_x4 pulse of 0.73 ns plus
its path of about 0.6 ns from qa to ref_x4. The bench stops on that hold check. Its message was
printed before the readings, so the log showed no readings; they are now printed first. The
register defaults therefore have to keep every period above about 1.35 ns at slow, or the decode
has to sample earlier, before the first read at slow can be trusted. Neither is done yet.

At 55 % duty the defaults give 1693.2, 1795.5, 1561.3 and 1349.9 ps, with a decode hold of only
0.4 ps, and the reads were 831, 825, 703 and 502. T1 is read about 110 steps short, so the
reading error before DPA is 62.6 ps against 3 ps.

The dpa run on the quadrupler model fitted in the same command also ends at slow with
range_exhausted set and without converging (codes 1058, 2448, 518 and 2445). The transistor
quadrupler at those codes gives a ref_x4 edge that does not cross 10 and 90 %, so there is no
set of converged codes to read after DPA. The bench now skips that set when the range is
exhausted and stops with a plain message, and it prints monitor_error_ps only when both sets
were read, because a figure from the defaults alone would judge half of the row.
