# DPA at slow: range_exhausted on a quadrupler model fitted during a drift

At slow the loop and cycles benches had no preset state, because the dpa RTL on the quadrupler
model fitted in the same command ended with range_exhausted set, which characterise.preset_codes
takes as no convergence. The dpa itself was not at fault. The model was. The plain line fit of the
code sweep read the B steps as 0.61 to 0.64 ps against about 0.98 ps, because the delays grew
through the sweep while the codes went down (the midway dtc latch described under the quadrupler
bench's latch start). Refitting the slow sweep of the bracketed bench without its drift term gives
those steps again, and the dpa RTL on that model ends with range_exhausted at both duties (A rise at
code 28 at 45 %, A fall at 3 at 55 %, detector at 509 and 520 against about 670 on the true steps).
The start read, the mean rule r times the mean read plus K, and the ramp windows at slow were not
the cause.

With the bracketed sweep and its drift fit, the quadrupler bench at slow converged the dpa RTL in
1.34 and 1.87 us (45 and 55 % duty) with no range_exhausted, but its transistor passes still left
5.40 and 6.30 ps of spread, because the converged runs were measured while the bias drifted. With
the dtc latches started low as well, the same bench at slow gave a converge time of 1.37 and 1.41 us,
no range_exhausted, and 0.60 and 1.18 ps of spread after the passes. The rtl/dpa.sv was not changed.

The fast corner, run with the latch start, converged in 1.95 and 2.16 us with no range_exhausted
and gave 0.52 and 0.80 ps after the passes. The settled offsets at slow are 0.92 to 0.99 ns from
the pad, above the 0.91 ns that the logic bench's slow cases assume. The converged codes at slow
were 109, 1758, 444 and 2123 at 45 % and 419, 2118, 162 and 1804 at 55 %, so the earliest code
sits about 110 steps above 0, and the B rise ramp at 45 % and the B fall ramp at 55 % end about
0.16 and 0.11 ns before the pad's opposite edge (from the fitted lines),
which leaves little room for mismatch at slow. The slow mismatch samples were not run.
