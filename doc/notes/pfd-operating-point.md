# pfd_cp loop deck: no operating point with the ramp-timed pfd

With the reset and guard ramps fed from a beta multiplier, the operating point of the pfd_cp loop deck failed in dynamic and true gmin stepping, in source stepping and in the pseudo-transient that follows, where the earlier pfd had converged in dynamic gmin stepping. The flops' state nodes float while their clocks are low, so the deck's starting state is undecided, and the multiplier's loop left the solver no path to a solution. With the multiplier replaced by a fixed bias voltage the deck converged, and with a plain PMOS diode and rppd as the bias it failed again. Weak keepers on the state nodes did not make it converge reliably either, so they were not kept.

The bench now starts the pfd idle, with .ic holding both state nodes at the clock rail and the reset ramp and the guard timer at 0 V while the operating point is found. The deck then converges in dynamic gmin stepping at every corner. The loop and cycles decks hold the regulator, dtc, pump and filter nodes in the same way but not the pfd's, and they have not been run with this pfd.
