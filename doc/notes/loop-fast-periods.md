# Loop decks at fast: ref_x4 periods far from the detector's readings

At fast, the settling run stops in its alignment run with "reference and feedback edges do not run
at one period". The preset came from the transistor detector's readings of the transistor
quadrupler at the dpa RTL's codes (1649, 1719, 1629 and 1738 at 45 % duty, about 70 ps apart),
and the one correction moved the codes to 325, 2916, 837 and 3461. In the loop deck the four
ref_x4 periods at those codes are 1438, 1735, 1457 and 1779 ps, four times further apart than the
readings said, so the fb edges cannot be placed on all four ref_x4 edges at once. The ten-cycle run
at fast, which starts from the RTL's codes without the read, shows the same: a correction ratio of
-1.66 at 45 % duty with a mean PFD error of -5 ps, and a count error of 1 at 55 % with a mean PFD
error of -178 ps.

At typical the loop deck's periods agree with the readings within a few picoseconds, so the
difference lies in what the loop deck adds at fast: the quadrupler shares its regulator and DTC bias
with the period detector and the PFD, and its code lines come from the logic's bridges. The cause is
not found yet. The lock rows at fast stand in signoff/pending.
