# dtc: code latches of the constant-slope bank

The constant-slope bank described here was built and run on the dtc bench but is not in the product, whose dtc is still the first cut's variable-slope bank (dtc_constant_slope in signoff/pending).

Every cell of a bank joins its ramp through an nmos switch whose gate a pmos pulls high while the ramp runs. After the crossing the ramp and all its cells float at the end voltage, and a short opening of the code latches then pulls the switch gates of the cells with a 0 low, so that those cells keep the end voltage while the ramp and the other cells are discharged. A latch is one nmos from the code line to the switch gate, so it only ever has to pull a gate low, because every gate is high when the latch opens.

The first latch was open from the bank's crossing until the input changed back, and was the same nmos. A code line that rose while the latch was open could only lift the gate to about 0.55 V at typical, one threshold below vdd_clk, and the fall of the ramp at its reset then coupled the floating gate down to 0.27 V. Those cells were never discharged, and in a short run every code that the bench set during the open time reached the output one cycle late or not at all. The latch now opens only for about 200 ps after the input edge that ends the float, from a three-stage delay of the input, and the ramp's reset is a two-high stack that closes only when that delay has passed. A code that arrives at any other time, the ramp included, waits for the next opening, so it moves that bank's next edge.

The first delay was a single weak inverter, whose output began to rise as soon as the input fell, and the opening reached only 0.42 V. The two capacitance cells of the smallest weights have no pull-up, because their switch gate must hold the code while the ramp runs, and with an nmos latch alone their gates held 0.25 V for a 1, so codes 1024 to 1027 measured steps of 0.0 and 0.1 LSB at typical. Those two latches are transmission gates.
