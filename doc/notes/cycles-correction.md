# Ten-cycle run: almost no correction from the pump

In the ten reference cycles of the whole transistor deck at typical, every fb cycle held ten
oscillator cycles and the fb and ref_x4 edge counts agreed, but the filter gained only 0.3 to
0.4 % of the charge that the pump should have delivered for the measured mean PFD error of 23 ps
(45 % duty) and 16 ps (55 % duty). The PFD's missing-edge guard latches until guard_clear is
pulsed, and the bench ties guard_clear low and arms the guard at 20 ns, so a trip latch that the
operating point left set, or a long pulse during start-up, would hold the pump off for the whole
run. This cause is suspected and not confirmed. The next run pulses guard_clear at the start, as
the sequencer will at loop release, and records guard_tripped.
