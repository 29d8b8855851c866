# Detector bench: run cost

The bench costs about 27 CPU-minutes at typical, nearly all in its three replay decks (the read
before DPA, the read after it and the checks, 9 to 10 minutes each). The read before DPA at
typical and 55 % duty holds 59,579 points for 667 ns, about 30 at each replayed edge. The first
200 ns of the read after DPA at typical and 55 % duty were rerun alone three ways. At the bench's
reltol of 1e-4 and trtol of 1 they took 133 s with 18,821 accepted and 6,052 rejected points.
At reltol 1e-3 they took 78 s, but the dtc output's crossing moved by up to 5.6 ps against the
sampling edge and three of the fifteen decisions changed. Gear integration took 203 s. The
tolerances therefore stay. The checks deck holds the sweeps of three steps and the start-edge
placements that the design review asks for at every corner and duty, so no deck can go, and the
cost is unchanged.
