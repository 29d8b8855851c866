# Detector dtc: why it keeps a switched bank

The constant-slope bank described here was built and run on the dtc bench but is not in the product, whose dtc is still the first cut's variable-slope bank (dtc_constant_slope in signoff/pending).

The constant-slope bank takes its code in a short opening after the input edge that ends a bank's float, and its cells hold the end voltage of the ramp before. In the period detector the ramp that starts a reading ends long before the logic sets the next detector code, about 1 ns before the next arm, so a bank of that kind would measure every reading with the code of the reading before. A latch that stays open through the idle time does not serve either, because a cell that was discharged for a 1 has lost the end voltage when its code falls back to 0, as the successive-approximation search does at every step. Holding the start level from a source instead needs a second switch on each cell with a complementary gate, about 70 MOSFETs more for the detector's 23 lines, which the 1,000-MOSFET deck does not leave.

A detector dtc for that bank would therefore be the first cut's rising half, whose code sets the capacitance on the ramp, with a fixed load on the return ramp, always at code 0. Its step still falls across the code range, so the period monitor reads with the local step around the readings, as before.
