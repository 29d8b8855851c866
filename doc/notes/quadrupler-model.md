# quadrupler model path delays

The first converge run gave codes whose transistor periods differed by up to 160 ps although the
model's own periods were equal. The model scheduled each ref_x4 pulse from a forked block that
read an automatic task variable, and Icarus evaluated that delay as the same value for every edge,
so the fitted delays from qa and qb to ref_x4 were lost. The pulses are now scheduled by
nonblocking assignments with intra-assignment delays, the converge bench prints the model's four
periods, and the model and the transistors then agreed within 33 ps before the first correction.
