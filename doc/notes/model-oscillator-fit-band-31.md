# Model bench: the oscillator fit stops at band 31

With the oscillator on vdd_vco and its own regulator merged, the model bench stopped in its first
fit at slow and at typical (signoff sim, 45 % duty, run folders build/signoff/model_slow_45b and
build/signoff/model_tt_45). The oscillator deck of the band search ran in band 0 and failed in
band 31, where ngspice reported a time step too small at about 30 fs into the transient, with
trouble at node vss#branch, after dynamic gmin stepping in the operating point.

The same deck with the oscillator regulator's first cut in place of its present netlist also ran
in band 0 and failed in band 31 at slow, so the failure lies in the oscillator deck of the band
search with the oscillator's new netlist, not in the regulator's later changes. The oscillator
deck and the oscillator are not changed here.

The oscillator's next revision put a shunt conductance (rshunt of 1e12 ohm) in that deck. With it
the model bench at slow (run folder build/signoff/model_slow_45d) had not finished the band-0 deck
after 7 minutes, where the same deck had taken 11 s before the oscillator moved to its own rail, and
the run was stopped. The first 0.3 ns of that deck alone took more than 300 s with the shunt and
81 s without it (1,777 time points and 50,573 iterations), both runs sharing one core with the
stopped bench. Until that deck runs at its former pace, the model bench prints no figure at any
corner on the merged tree.
