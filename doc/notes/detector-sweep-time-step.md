# Detector bench: code sweeps that missed the readings

At typical and 45 % duty the detector bench stopped with "the sweep does not cross the flip
point". The read at the converged codes gave 1141, 1141, 1163 and 1122, but in the sweep deck
period 1 was read early at every code from 1139 to 1143. The sampler itself was consistent: in
both decks it decided early when the detector dtc's output crossed mid-level up to about 143.5 ps
after the sampling ref_x4 edge and late from about 143.7 ps. What moved was the dtc's delay at one
code, by up to 0.9 ps, or about one step, between the two decks. The reads run with the dpa in
d_cosim, and ngspice then lowers trtol to 1 by itself. The sweep deck drives the lines from
sources, so it ran at the default trtol of 7 with coarser steps through the ramp. The same sweep
deck rerun with trtol 1 flipped between 1141 and 1142, 1141 and 1142, 1163 and 1164, and 1122
and 1123, each at its reading. A read with d_cosim forced back to trtol 7 gave 1142, 1144,
1163 and 1124 instead.

Every replay deck now sets trtol 1, so the reads and the sweeps time the ramp alike. The sweeps
were also widened from two steps to the three steps on each side that the design review asks
for. A deck at trtol 7 would cost about 40 % fewer time points, but it moves the readings by up
to three steps, which is too coarse for a row of 3 ps.
