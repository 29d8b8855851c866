# Sampler window deck at slow and cold

The sampler window deck (the sampler alone on a synthetic quadrupler cycle, with the regulator)
stopped at ss, 1.14 V and -40 C with wcs passives because its decision never flipped across the
dtc offsets. The sampler had not failed. The operating-point search failed at the regulator's
reference divider, ngspice fell back to a transient operating point, and the run began with
vdd_clk at 0.74 V, which the regulator's 5 us filter could not correct in a 142 ns run. The
sampler's outputs then only dipped to about 0.65 V and never regenerated. The deck now sets
rshunt to 1e12 ohm, as the quadrupler and loop decks do, and the search then converges with
vdd_clk at 1.00 V, where the sampler decides.
