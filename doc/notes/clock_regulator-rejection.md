# clock_regulator rejection at the ripple trough

At the trough of the ripple at the slow corner the pass device has about 140 mV across it, below the 178 mV saturation voltage that PSP 103 reports at 125 C. Its output conductance of about 17 mS, with the gate-drain capacitance and the output conductance of the gate driver, limited the rejection to 25 dB at 20 MHz. A 1.25 pF capacitor from vdd to the feedback node feeds one thirty-third of the ripple to the amplifier, and the loop then subtracts a matching current at the output. The rejection at the trough is now 29 dB at the slow corner. The correction cannot exceed one thirty-third of the ripple, which bounds the overcorrection near 30 dB when the output conductance is small, as at -40 C or at light load.
