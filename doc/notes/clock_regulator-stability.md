# clock_regulator phase margin

With 500 pF at the output and a wide input pair the loop crossed at 90 MHz with 22 degrees of phase margin at 8 mA, and a load step rang at about 80 MHz. The pole at the amplifier output, set by the 10 kohm gain resistor and the pair's drain capacitance, lay too close to the crossover. The pair was halved in width, the output capacitance was raised to 1 nF, and 750 pF of it is placed behind 2 ohm of rsil, which adds a zero near 100 MHz. A step from 0 to 8 mA in 100 ps now leaves at most one overshoot of a few millivolts at each corner in the regulator bench.
