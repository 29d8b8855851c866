# Missing-edge guard timing

The guard timer first charged a 97 fF cap_cmim through about 12 kohm of rppd while up or dn was high, and the trip latch set when the timer node crossed the threshold of its set gate. The rc and the gate threshold both moved with the corner, so the time from a missing reference edge to the pump being off was 2.53 ns at typical, 3.47 ns at slow and 1.82 ns at fast in the pfd_cp bench, and no single rc could meet 1.26 to 2.4 ns at every corner with that 1.9 times spread.

The timer is now charged by a PMOS mirror of the pfd's beta-multiplier current (about 10 uA), the same current that sets the reset ramp, through the two state switches, into a 10 fF cap_cmim, and it is still discharged at once when both flops are idle. A constant current makes the time the capacitance times the set gate's threshold over the current, and that current grows at slow about as fast as the capacitance does. A first sizing with 5 uA and 12 fF read 3.24, 3.49 and 2.77 ns in an open-loop deck of the schematic, and the present one reads 1.90, 2.16 and 1.58 ns there. The pfd_cp bench reads 1.79 ns at typical, 2.10 ns at slow and 1.45 ns at fast, with vtune moving 3.8, 4.2 and 4.8 mV.

The guard is armed only when locked first rises, so a pulse of a whole period in acquisition must pass. The bench releases the loop with the guard cleared and not armed and fb's first edge 1.5 ns after ref_x4's, and fails if the guard trips. The first pump pulse lasts 1.77 ns at typical, 1.80 ns at slow and 1.74 ns at fast, the input gap plus the reset pulse. The armed timer at fast (1.45 ns) is shorter than that pulse, so an armed guard would trip on it. That case was not simulated. The arming rule allows it, because in lock the pulses are under 0.4 ns.
