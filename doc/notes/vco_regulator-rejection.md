# vco_regulator rejection

The oscillator draws its current through a tail source, so the rail's load is a current source and the pass device alone passes the whole supply ripple. All of the rejection below the output capacitance's corner comes from loop gain. In AC runs of an early cut the rejection at slow was 24.6, 20.4 and 20.2 dB at 1, 5 and 20 MHz. The first stage's gain was only about 10, because the second stage, sized at twice the mirror load, had to pass more current than that ratio gives and pulled the amplifier output down to 0.28 V above the tail, where the input pair's output conductance is high.

The gate sink is now three times the second stage's diode, so that the amplifier output sits near the mirror level. The tail carries 150 uA, the split resistor is 25 kohm and the split capacitor 1 pF, so that the full mirror gain holds to about 8 MHz. The output network is 250 pF direct and 1.75 nF behind 1.2 ohm, all as sg13_lv gate oxide, which is about eight times denser than cap_cmim. A 0.5 pF capacitor from vdd to the feedback node, as in the clock regulator, overcorrected and left 26.8 dB at 20 MHz at slow, so it was taken out. The worst rejection at slow is now 28.8 dB, at 20 MHz, in the schematic runs of the regulator bench.
