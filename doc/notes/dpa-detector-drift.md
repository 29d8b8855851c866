# DPA detector code drift

In the first version the detector code moved one step on every tracking decision at every gear. During the coarse gears a large period error gave long runs of equal decisions, so the detector left the mean of the four periods by about 13 steps at typical. The sum of the periods is fixed, so a detector away from the mean leaves an error that circulates from slot to slot, and at the fine gear the spread stayed between 6 and 13 ps in the logic bench. The detector code now holds at the coarse gears and moves by 2 to the power of minus the gear at the fine gears, about a tenth of the period change of one decision. The detector then stays within 4 steps of the start reading and the spread after convergence is under 1.7 ps in every bench case. Holding the detector at the coarse gears later deadlocked the settling run with the detector 450 steps off the mean, and the detector now moves by the part of the decisions common to a rotation at every gear.
