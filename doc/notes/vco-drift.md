# Temperature drift at fixed band and vctrl

Test decks with a constant tank swing drifted about 26 MHz from -40 to 125 C at tt, so the tank itself leaves little of the 25 MHz budget. The silicide degeneration resistor of the reference lets the swing fall as the temperature rises, which offsets part of that drift, and the bench reads 16.9 MHz at tt and 2.3 MHz at fast. At slow the swing is only 0.56 V, where the frequency depends strongly on the swing, and the drift reaches 32.7 MHz. The drift margin after half a band step is then -18.6 MHz at slow, against 0.3 MHz at tt and 13.0 MHz at fast. The fix is the same as for pushing, a swing held constant over the corners.
