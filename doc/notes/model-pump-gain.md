# Model: the pump's gain is not its static current

The pump's operating point at the lock voltage gives 196 uA at typical, but the pfd and pump
transient of the model bench, with the input that charges vtune early by 0 and then by 20 ps,
puts 233 uA times that input offset into vtune each cycle. The switches and their dummies add charge
that grows with the pulse width, as the loop decks' correction ratios and the note on the pump's
lock offset already showed.

The model takes its pump current from that transient, because the loop's step response answers
to the charge per unit of phase error. The mismatch still comes from the operating point at the
lock voltage, and the pfd's skew is set so that the model's zero-charge input offset equals the
transient's.
