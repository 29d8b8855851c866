# Loop and cycles decks: no operating point for the whole deck

With every block on transistors the deck's operating point failed in dynamic and true gmin
stepping and in source stepping, and ngspice's pseudo-transient fallback then ran for many
minutes without an answer. Each block alone converges, but together the regulator's
high-impedance filter nodes, the self-biased DTC bias loop and the pump's replica amplifier
were solved at once with every latch of the logic-like cells undecided. Starting with uic from
the blocks' own voltages failed too, because ngspice dropped the initial value of the DTC bias
node and the bias loop collapsed to near 0 V. The benches now solve the regulator, the DTC bias
with one DTC, the pump, the loop filter and, for the whole deck, the oscillator alone at the
corner, and hold all their nodes with .ic while the deck's operating point is found. The deck
then converged in dynamic gmin stepping with the DTC bias at its own value.
