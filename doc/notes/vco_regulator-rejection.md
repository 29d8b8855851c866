# vco_regulator rejection

The oscillator draws its current through a tail source, so the rail's load is a current source and the pass device alone passes the whole supply ripple. All of the rejection below the output capacitance's corner comes from loop gain. In the first cut the rejection at slow was 24.6, 20.4 and 20.2 dB at 1, 5 and 20 MHz. The first stage's gain was only 2.4, because the second stage, sized at twice the mirror load, needed more current than the gate sink passed on and pulled the amplifier output down to 0.26 V above the tail, where the input pair's output conductance is high.

The gate sink is now three times the second stage's diode, so that the amplifier output sits near the mirror level. The tail carries 150 uA, the split resistor is 25 kohm and the split capacitor 1 pF, so that the full mirror gain holds to about 8 MHz. A 0.5 pF capacitor from vdd to the feedback node cancels part of what the pass device lets through at the trough. The output network is 250 pF direct and 1.75 nF behind 1.2 ohm, all as sg13_lv gate oxide, which is about eight times denser than cap_cmim. The worst rejection at slow is 26.8 dB, at 20 MHz with 3 mA, in the schematic runs of the regulator bench.
