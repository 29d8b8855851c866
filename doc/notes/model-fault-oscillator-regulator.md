# Model fault: the oscillator regulator's reference from a divider of vdd

The circuit fault meant for a row of the model is a slip in the oscillator regulator: its reference
taken from a divider of vdd (14.2 and 11.9 kohm of rppd, 0.546 V at 1.2 V, with the 5 pF capacitor
kept) in place of the core current through the resistor and diode. The rail then follows the
supply wherever the regulator's loop follows its reference, and the oscillator's bias, which comes
from the same reference, follows it too. The supply-induced jitter row, judged at slow, would be
its row.

Small-signal runs of the regulator alone at slow, with vdd at 1.14 V and 5 mA drawn from the rail,
gave the share of the vdd ripple on vdd_vco below. They are test decks, not committed.

| Ripple | Without the fault | With the fault |
|---|---|---|
| 1 MHz | 0.017 | 0.59 |
| 2 MHz | 0.018 | 0.46 |
| 5 MHz | 0.020 | 0.29 |
| 20 MHz | 0.040 | 0.062 |

The fault also lowers the rail from 0.942 to 0.895 V at slow. On the fitted parameters of the model
bench at slow (see the note on the supply-induced jitter at slow), the row moves past 6 ps at
about 14 MHz/V of pushing in phase with vdd. With the core's -39 MHz/V against its rail, which
the oscillator's note gives at typical, 0.46 of the ripple would make about 18 MHz/V, so the fault
is expected to move the row past its limit, but that is an estimate.

The fault was not entered, because the model bench does not run on the merged tree (see the note on
the oscillator fit on its own rail), so neither the row without the fault nor the row with it was
checked by a run of the bench.
