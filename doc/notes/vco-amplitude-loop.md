# Oscillator amplitude loop

The tail's output conductance let the swing follow vdd and temperature, which gave 26 MHz/V of pushing at slow and 33 MHz of drift. The oscillator now holds its swing with a loop. Two NMOS devices, their gates AC-coupled from the tank through 54 fF and biased at vb, charge a 50 fF hold node at each positive peak. A replica of one detector device at rest, its gate at vb plus the set voltage, gives the level that the hold node must reach, so the detector's threshold, its drain on vdd and vb itself cancel. The set voltage is the drop of a reference-fed current across a silicide and polysilicon string, whose temperature coefficients offset that of the current. A PMOS-input amplifier compares the two and drives part of the tail. The varactor channel is biased at a fixed level less one minimum-length NMOS threshold, so the capacitance step stays centred in the window over corner and temperature, and the bank's unit capacitor is 25 % smaller so that the fine range spans three band steps. The block has 46 MOSFETs, 14 more than before.

The first loop drove the whole tail with a 200 fF hold node. Its droop was slower than the loop, so the tail gate overshot, the tank died and restarted every 10 ns in the test deck at tt. A 50 fF hold node and 112 uA in the amplifier made it settle within 7 ns, but the amplifier starts at its top level, where the tail gave about 2 V of differential swing during start-up, and at fast (-40 C) the transient stopped with a time step too small at the varactor's coupling capacitor. The tail is therefore split into a fixed part, 30 times the reference diode, and a trim device driven by the amplifier. A trim device of 70 um ran at fast but sat at its top at slow (0.51 V of swing, 17.7 MHz/V), and one of 100 um held slow but stopped at fast. A series current limiter under the trim device cost the slow corner its headroom (0.31 V of swing). The block keeps an 86 um trim device, the size that works at both ends.

Test decks at band 20 and 0.6 V of vctrl, with the 86 um trim device and the former band step, gave 5.7 MHz/V of pushing at tt, 12.2 at slow and 10.8 at fast, and a drift of 12.7, 9.5 and 17.3 MHz. The loop holds the swing within 1.5 % for 0.1 V of supply, and the swing's own effect on frequency is -64 MHz per volt of differential peak at fast, so the swing now explains only about -6 MHz/V there. The rest is a path that does not pass through the swing. Zeroing the core drains' junction areas left it unchanged, tying the detector drains to a fixed source removed about 2.7 MHz/V, and the bank switches' gates on vdd give about -3.4 MHz/V. The remaining +15 to +20 MHz/V at fast has not been located, so pushing stays above 5 MHz/V.

The vco bench at tt on this design (signoff sim, schematic) read 8.3 MHz/V of pushing at DC, but 15.8, 53.5 and 166 MHz/V with 10 mV of ripple at 1, 5 and 20 MHz, rising in proportion to the ripple frequency. The tank's common mode is vdd through the centre tap, and it reaches the varactor channel through the two 1.2 pF coupling capacitors. The channel's common-mode return is 1.25 kohm of the two channel resistors plus about 3.5 kohm at the bias node, so above about 14 MHz most of the ripple appears on the channel, and the varactor cannot tell it from vctrl. At 20 MHz 10 mV gives about 8 mV on the channel and 1.7 MHz of deviation. The former design, with the channel returned to ground through 1.25 kohm of common-mode resistance, had the same path with a corner near 50 MHz, and its bench measured only at DC. A lower return resistance loads the tank, and the channel cannot be kept still while the tank's common mode moves, so the ripple figure needs a tank common mode that does not carry the supply ripple, from the oscillator's own rail with a reference that does not follow vdd. That rail is not built.

With this oscillator the ten-cycle whole transistor deck at tt and 45 % duty (cycles bench, schematic, 695 MOSFETs) read a count error of 0, a correction ratio of 1.67 and 18.8 mW in lock, in 26.2 CPU-minutes.

The vco bench on this design (schematic, signoff sim at each corner) printed the figures below.

| Figure | tt | slow |
|---|---|---|
| lowest and highest band frequency | 5.898 and 6.732 GHz | 5.681 and 6.508 GHz |
| smallest overlap of adjacent bands | 53.1 MHz | 41.9 MHz |
| Kvco at mid-window | -219 MHz/V | -212 MHz/V |
| Kvco over the window in the bands used, share of nominal | 0.66 to 1.07 | 0.66 to 1.06 |
| band step, fine range | 23.8 MHz, 93.1 MHz | 25.8 MHz, 89.1 MHz |
| pushing at DC, 1, 5 and 20 MHz | 8.3, 15.8, 53.5, 166 MHz/V | 10.0, 18.5, 88.1, 162 MHz/V |
| drift from -40 to 125 C, drift margin | 12.8 MHz, 21.6 MHz | 11.1 MHz, 19.8 MHz |
| power, differential peak | 4.83 mW, 0.66 V | 4.27 mW, 0.62 V |
| CPU time | 20.7 min | 19.5 min |

The varactor bias and the swing reference meet the Kvco, drift and drift margin rows at both corners, with the fine range at 3.9 and 3.5 band steps. Pushing is missed at DC and in ripple.

At fast the bench stopped in its first sweep of band ends, with a time step too small at the fixed tank capacitor about 0.45 ns into most runs (bands 0 to 10 among them). The test deck at fast had started only band 20 at 0.6 V of vctrl. With the amplifier at its top level during start-up, the 86 um trim device still lets the swing overshoot at -40 C, and the bench's runs with the bits on vdd and the window's ends fail where the test deck did not. The start-up current needs a bound that tracks the corner, for example a clamp on the tail gate set from the reference diode, and the fast corner has no figures from this design.

Because it does not start at fast, this amplitude loop was not taken into `circuits/vco.cir`, which keeps the first-cut tail. The vco bench keeps the pushing measurement with 10 mV of ripple at 1, 5 and 20 MHz, so the first-cut oscillator is now judged on the worst of DC and ripple.
