# quadrupler bench: the dtc latches start midway and the bias drifts

The edge delays of the quadrupler bench grew at fixed codes through every run, which the
bracketed code sweep then had to take out of its fit. A run at slow and 45 % duty with the
bias nodes saved showed the cause. At the operating point qa and qb sat at 0.95 V with ref_buf
low, the drain of the ramp current source of dtc_b at 1.009 V (0.686 V in operation) and the
local bias at 0.278 V. At the first edge the source turned on, its drain kick pulled the local
bias of each dtc down to 0.242 V and the replica's inner node from 0.448 to 0.211 V, and the
loop took about 100 ns to recover. Over 19 cycles at the codes 114, 1861, 478 and 2218 the B
rise delay went 2629, 2656, 2678 ... 2797 ps, 27 ps a cycle at first and still 2 ps a cycle at
the end. The converged runs of the bench measured their periods in cycles 2 to 5 of that drift,
so the two correction passes chased a moving target and left 5.40 and 6.30 ps of spread at slow
(45 and 55 % duty) against 4 ps. It is the midway latch described under the dtc's operating
point, which the dtc bench already avoids.

The bench now starts each dtc latch of the quadrupler (dtc_a, dtc_b and the fixed dtc) with q at
0 and qb at 0.87 vdd, since ref_buf and ref_x2 start low. In the same 58 ns run the B rise delay
then starts at 2824 ps and moves less than 1 ps a cycle (2816.5, 2816.0, 2815.1, 2814.7 ps), and
the settled delays are 20 to 90 ps longer than the drifting runs measured, so the offsets fitted
at slow rise from 0.90 to 0.92 ns to 0.92 to 0.99 ns. The bracketed sweep and its drift fit stay,
for the small drift that is left.

With the latch start, the quadrupler bench at typical and 55 % duty (signoff sim with its five
mismatch samples, schematic) gave 1.16 ps of spread nominal and 0.53 to 1.31 ps on the samples,
against 0.88 ps and 0.70 to 3.76 ps before, and the dpa RTL's codes on the model came within 48 to
61 ps of equal transistor periods instead of 105 to 159 ps. Typical at 45 % duty was not rerun.
