# Missing-edge guard timing

The guard timer charges a 97 fF cap_cmim through about 12 kohm of rppd while up or dn is high, and the trip latch sets when the timer node crosses the threshold of its set gate. The rc and the gate threshold both move with the corner, so the time from a missing reference edge to the pump being off is about 2.5 ns at typical, 3.5 ns at slow and 1.8 ns at fast in the pfd_cp bench, around the 2.4 ns aimed at. At slow the pump then runs for about 0.7 pC after the last edge, which moves vtune by about 8 mV. The guard is armed only in lock, where the pulses are about 0.2 ns long, so even the fast corner's trip time leaves a wide margin.
