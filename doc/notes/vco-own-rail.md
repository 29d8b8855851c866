# Oscillator on its own rail

The oscillator's core, coil centre tap, bias and band-bit drivers run from vdd_vco, which the oscillator regulator holds near 0.94 V. The regulator's reference sits at about 0.88 V and serves gates only. The tail current is a bias level across a polysilicon resistor, held there by the amplifier of the former constant-gm reference. The bias level is a tap at 0.64 of vdd_vco, which the regulator holds at a fixed multiple of its reference. The varactor channel is the reference less one minimum-length threshold and less a drop that is a fixed share of the bias level. The bank's unit capacitor is a quarter smaller than the first cut's, and each band bit at 1.2 V drives two inverters on vdd_vco, whose output drives the switch and the plate bias.

The figures below come from test decks of the schematic with the oscillator alone on a 0.94 V source through 0.5 ohm and a 0.88 V source for the reference, except where a run with the regulator is named. They are not committed.

## Tail current

The constant-gm reference on a 0.94 V rail gave 3.2 mA at slow against 4.4 mA at tt, and 0.52 V of differential swing against 0.79 V in band 16 at 0.6 V of vctrl. With so small a swing the capacitance step is narrow, and the gain at the bottom of the window fell to 0.36 of its mid-window value at slow. A current set by a fixed level across rppd follows only the resistor's spread and small temperature coefficient. It gives 4.2 mA at slow, 5.0 mA at tt and 5.8 mA at fast, with 0.67, 0.88 and 1.02 V of swing.

The regulator's reference lies within 60 mV of the rail, which leaves no room for an input pair or a current source on vdd_vco, so the level is a tap of vdd_vco. The tap's first capacitor was 20 pF of gate oxide, whose leakage at 125 C pulled the level from 0.60 V to 0.48 V at slow. It is now 5 pF of cap_cmim, and the level reads 0.600 V at tt and at slow.

## Varactor centring

With the channel at the reference less one threshold (0.16 V at tt, 0.18 V at slow), the capacitance step lay near the top of the window, and the gain at 0.35 V fell to 0.57 of mid-window at slow. A 58 kohm resistor carrying an eighth of the reference current lowers the channel by 0.45 V less the follower's change in overdrive, to 0.13 V at tt and 0.14 V at slow. The lowest gain ratio in band 16 is then 0.76 at tt, 0.65 at slow and 0.84 at fast.

## Channel return at 20 MHz

With 1 pF from the channel bias node to ground, the pushing deck with the regulator (fits.supply_pushing at tt, band 20, 0.6 V) read 11.9 MHz/V at 20 MHz. vdd_vco carried 0.67 mV of the 10 mV ripple and the channel bias node 0.40 mV, because the coupling capacitors pass the tank's common mode to the channel and 1 pF is 8 kohm at 20 MHz. With 10 pF of cap_cmim the channel bias node carries 0.10 mV and the same run reads 2.2 MHz/V. Moving the prescaler to a steady supply in the same deck raised the figure from 11.9 to 17.1 MHz/V, so the prescaler's own supply path on vdd partly cancels the oscillator's.

## Pushing at DC

The oscillator regulator's reference moved 4.9 mV for 50 mV of vdd in an operating point at tt, and vdd_vco 5.7 mV. The core's own sensitivity to vdd_vco at DC is about -39 MHz/V, so the pushing deck read -4.4 MHz/V at DC against vdd at tt. The DC figure therefore rests on the regulator's rejection at DC.
