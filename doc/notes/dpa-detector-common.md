# DPA detector: the part of the decisions common to a rotation

The detector code held at the coarse gears, so a detector far off the mean of the periods made
every decision agree, the gears rose and the edges were driven apart. The dpa now counts the net
decisions of each slot and, at each slot end, takes the part common to the four slots of the last
rotation (the smallest count when all four have one sign). That part moves the detector code at
every gear, and a run of equal decisions raises an edge gear only while another slot of the
rotation decided the other way. The detector has its own gear, two gears coarser for each full
rotation of one sign until its first change of sign, one coarser after that, and one finer on a
change of sign or a common part under half a slot.

Two faults were met on the way. The first version took the first common part after a start as a
change of sign, so a detector below the mean never took a coarser gear and moved 12 steps in
20 us. The second kept the slot counts less the common part after a detector move, and the counts
left from the old direction let the gears rise as soon as the detector crossed the mean, which
spread the periods to 96 ps at slow. The slot counts are now cleared whenever the detector moves.
In the logic bench a detector started 300 steps above or below the mean returns to within one step
and the dpa reports converged after 14 to 16 us at slow and fast. The period spread at the last
instant of those runs is 1.5 to 4.1 ps against limits of 2.2 and 3.3 ps, which the dither of the
two detector codes around the mean sets, and three of the four runs miss it.
