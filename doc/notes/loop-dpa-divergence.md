# Loop settling run: the DPA drives the ref_x4 periods apart

In the first settling run at typical, started from the codes that the dpa RTL converged on the
fitted quadrupler model, the four ref_x4 periods stayed within 25 ps of each other for about
260 ns and then spread to between 1.02 and 1.99 ns by 520 ns. The run ended with 400 ps of phase
error and 453 ppm of frequency error at 45 % duty, and 691 ps and 6554 ppm at 55 %.

Three causes were found. The detector code was preset to 1600, while the transistor detector reads
the mean period as about 1142 at typical, so every decision went one way and the gears rose. The
guard's trip latch came up tripped from the operating point and the bench never cleared it, so the
pump was off (the same fault as in the ten-cycle run). And the first fb edge was placed 550 ps from
its ref_x4 edge.

The bench now presets the detector to the mean of the transistor detector's four readings of the
transistor quadrupler at the RTL's codes, and moves the edge codes once to equalise those
readings, as the DPA's tracking would. The RTL's model codes alone left the periods 37 ps apart
at 45 % duty (1603, 1594, 1620 and 1583 ps in the loop deck). A short alignment run with the pump
held off by the tripped guard places fb on its ref_x4 edge, and the guard is cleared 0.4 ns after
a chosen ref_x4 edge and armed from then on. The dpa RTL also moves its detector by the part of the
decisions common to a whole rotation (DR23), although the settling run holds only about one
rotation of the four selects.
