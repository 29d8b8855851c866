# quadrupler bench: edge delays drift through the code sweep

The code sweep now stays below the register defaults (220 and 1640) and spans 216 steps. In the
first quadrupler run at slow and 55 % duty with it, every edge delay still grew at fixed codes:
from cycle 1 to cycle 6 at the defaults the B rise delay from the pad went from 2430 to 2519 ps,
B fall from 2450 to 2533 ps and A rise from 1114 to 1136 ps, 13 ps a cycle for B at the end and
decaying by about 0.87 a cycle, while vdd_clk rose by only 3.6 mV. The sweep cycles that follow
take the codes down while the drift takes the delays up, so the plain line fit read steps of
0.65 and 0.68 ps for B and 0.89 ps for A against about 0.95 to 1.0 ps. The dpa RTL on that model
ended with the A fall code at 2 and range_exhausted set. Fitting the same delays with a decaying
term in the cycle beside the code gives 0.93 to 0.98 ps for all four edges. The mismatch samples
at typical drifted the same way, with fitted B steps near 0.5 ps against 0.79 ps in the nominal
run, range_exhausted set in the dpa RTL on every sample and spreads after the two transistor passes
of 2.5 to 15.2 ps. The sweep now puts a cycle at the defaults after each sweep cycle, and fit
takes out the drift that the cycles at the defaults show, interpolated between the two around each
sweep cycle and referred to the measured cycles. The drift itself is the dtc bias or the regulator
settling from the operating point, which those runs do not separate.

With the bracketed sweep and the drift taken out, the quadrupler bench at typical and 45 % duty
fitted steps of 0.80 to 0.81 ps on the nominal run and all five mismatch samples, with no
range_exhausted, and met the period spread at 0.76 ps nominal and 0.39 to 1.05 ps on the samples.
The fast corner, run with the same code, met it at 0.45 and 0.82 ps nominal and 0.19 to 0.91 ps on
the samples. The slow runs were made before this change and have not been repeated with it.

The whole quadrupler bench at typical with its mismatch samples (signoff sim, schematic) then gave
0.76 and 0.88 ps of spread nominal at 45 and 55 % duty, 0.39 to 1.05 ps on the five samples at 45 %
and 0.70 to 3.76 ps at 55 %, the worst in sample 5, whose second pass still moved the periods by
up to 3 ps. No sample set range_exhausted. At slow the same code converged the dpa RTL at both
duties with no range_exhausted but left 5.40 and 6.30 ps after the passes, because every run still
drifted. The drift came from dtc latches that start midway, and the bench now starts them low (see
the note on the quadrupler bench's latch start).
