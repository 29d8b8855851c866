# quadrupler correction passes

The first correction pass divided each edge's position error by the step fitted in the code
sweep, which spans 512 codes around the register defaults. At typical and 45 % duty the periods
after the pass still differed by 38 to 52 ps, because the converged codes lie outside the swept
span and the B fall code crossed the unary carry at 2816, where the dtc's local step differs from
its mean by more than a third. Later passes now use the local step of each edge, taken from the
change of its delay to ref_x4 between the last two transistor runs, and keep the swept step only
for an edge whose code moved fewer than four codes.

The DPA equalises the period detector's readings, not the true periods, so a reading error on one
period moves the fixed point by that error. The correction therefore aims at periods that differ
by the negated reading errors, taken from a table of four values for each corner. Every entry of
that table is zero until the detector bench supplies the measured reading error of each period at
that corner, so the spread printed today assumes an exact detector.
