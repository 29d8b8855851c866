# dtc: start at code 0, step bow and the delay at code 0

The constant-slope bank described here was built and run on the dtc bench but is not in the product, whose dtc is still the first cut's variable-slope bank (dtc_constant_slope in signoff/pending).

At code 0 every cell holds the end voltage of the ramp before, which lies about 30 mV above the threshold, and the ramp starts from that voltage shared with the fixed ramp capacitance. The switches add charge at the join, because the channel of each switch that closes takes electrons from the cells and the ramp, which raised the start at code 0 by about 80 mV with 16 um unary switches. With the fixed capacitance at a tenth of the ramp, the start at code 0 lay above the threshold, the ramp crossed at once, and the end voltage climbed to 0.54 V, which held the delay at code 0 near the logic's 0.55 ns at typical but made codes below about 300 a dead zone. The fixed capacitance is now larger and the switches half that width.

The threshold inverter follows a ramp of 0.12 V/ns with a lag of about 0.2 ns, and its output moves over about 90 mV of input. A ramp that starts inside that transition crosses with a different history from a long one, so the steps of the lowest codes come out short. Short runs at typical (quick decks of the dtc bench's circuit, schematic) gave these figures, with the quarter steps over codes 0 to 1024, 1024 to 2048, 2048 to 3072 and 3072 to 4095.

| Fixed ramp capacitance, unary switch | Delay at code 0, rise / fall | Quarter steps, rising edge | step_bow_pct |
|---|---|---|---|
| 2.9 x 150 um, 16 um | 0.75 / 0.91 ns | 0.740, 0.801, 0.804, 0.807 ps | 6.1 % |
| 2.9 x 200 um, 16 um | 0.90 / 1.07 ns | 0.776, 0.798, 0.802, 0.804 ps | 2.4 % |
| 2.9 x 200 um, 8 um | 0.93 / 1.09 ns | 0.750, 0.761, 0.761, 0.762 ps | 1.1 % |
| 2.9 x 260 um, 8 um, 12.5 fingers | 1.19 / 1.36 ns | 0.787, 0.788, 0.788, 0.789 ps | 0.16 % |

Halving the switches also removed a rise of the step across the upper three quarters (0.8 % with 16 um switches), which follows the charge of the switches that close at the edge. The last line is the circuit that was kept for the bank. Its delay at code 0 misses the 0.75 ns row at slow, and the falling edge is about 0.2 ns slower than the rising one because its output passes one more gate and the latch's two-high pmos stack. A start closer to the threshold needs a detector that decides within a few millivolts and a few tens of picoseconds at this slope, such as a gain stage against the replica level of dtc_bias. Such stages were tried later and were slower than an inverter on the ramp at slow (note on the threshold stage).

The dtc bench (`signoff sim` at commit ede8b50, schematic) gave a delay at code 0 of 1.48 ns rising and 1.70 ns falling at slow, 1.19 and 1.35 ns at typical and 0.94 and 1.06 ns at fast, and step_bow_pct of 0.36 % at slow, 0.18 % at typical and 0.29 % at fast. The slow figure comes from the first quarter of the rising edge, whose lowest codes still start near the transition there.
