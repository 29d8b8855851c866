# Model bench: the oscillator fit stops at band 31

With the oscillator on vdd_vco and its own regulator merged, the model bench stopped in its first
fit at slow and at typical (signoff sim, 45 % duty, run folders build/signoff/model_slow_45b and
build/signoff/model_tt_45). The oscillator deck of the band search ran in band 0 and failed in
band 31, where ngspice reported a time step too small at about 30 fs into the transient, with
trouble at node vss#branch, after dynamic gmin stepping in the operating point.

The same deck with the oscillator regulator's first cut in place of its present netlist also ran
in band 0 and failed in band 31 at slow, so the failure lies in the oscillator deck of the band
search with the oscillator's new netlist, not in the regulator's later changes. The oscillator
deck and the oscillator are not changed here. Until that deck runs, the model bench prints no
figure at any corner on the merged tree.
