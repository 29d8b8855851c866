# Model bench: the oscillator fit on its own rail does not run

With the oscillator on vdd_vco and its own regulator merged, the model bench stops in its first
fit, the oscillator deck of the band search, so it prints no figure at any corner on the merged
tree. The oscillator deck and the oscillator are not changed here. Each attempt below is a
signoff sim run of the model bench at 45 % duty.

| Tree | Corner | Run folder | Outcome |
|---|---|---|---|
| first merge of the oscillator and of the regulator | slow, tt | build/signoff/model_slow_45b, build/signoff/model_tt_45 | band 0 ran, band 31 failed at about 30 fs with a time step too small at node vss#branch |
| the same with the regulator's first cut | slow | build/signoff/model_slow_45_firstcut | the same failure in band 31 |
| shunt conductance (rshunt of 1e12 ohm) added to the deck | slow | build/signoff/model_slow_45d | band 0 not finished after 7 minutes, stopped |
| the regulator's rows and corrected reference merged (commit deb0993) | slow | build/signoff/model_slow_45e | band 0 failed at 0.13 ps with a time step too small at node vss#branch |
| the oscillator's bias from the regulator's 0.55 V reference (commit 6fc410e) | slow | build/signoff/model_slow_45f | band 0 not finished after 3.5 minutes, stopped |

Before the oscillator moved to its own rail, the same band-0 deck ran its 6 ns in 11 s at slow.
With the shunt conductance, that deck alone on one core had not finished after 600 s, and its first
0.3 ns took 81 s without the shunt (1,777 time points and 50,573 iterations).
