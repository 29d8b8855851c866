# Oscillator on its own rail

The oscillator's core, coil centre tap, bias and band-bit drivers run from vdd_vco, which the oscillator regulator holds near 0.94 V. The regulator's reference, about 0.55 V at every corner, serves gates only. The amplifier of the former constant-gm reference holds it across an rppd resistor, and that current feeds the tail mirror. A minimum-length follower puts the varactor channel one threshold below the reference, less 47 mV across a small resistor. The bank's unit capacitor is a quarter smaller than the first cut's, and each band bit at 1.2 V drives two inverters on vdd_vco, whose output drives the switch and the plate bias.

The vco bench on this design (signoff sim, schematic, with the regulator in the deck) printed the figures in the table at the end. The figures in the sections before it come from test decks of the schematic with the oscillator alone on a 0.94 V source through 0.5 ohm and a source for the reference, except where a run with the regulator is named. They are not committed.

## Tail current

The constant-gm reference on a 0.94 V rail gave 3.2 mA at slow against 4.4 mA at tt, and 0.52 V of differential swing against 0.79 V in band 16 at 0.6 V of vctrl. With so small a swing the capacitance step is narrow, and the gain at the bottom of the window fell to 0.36 of its mid-window value at slow. A current set by a fixed level across rppd follows only the resistor's spread and small temperature coefficient. It gives 4.2 mA at slow, 5.0 mA at tt and 5.8 mA at fast, with about 0.66, 0.88 and 1.01 V of swing.

The regulator's first reference lay at 0.88 V, within 60 mV of the rail, which left no room for an input pair or a current source on vdd_vco. A tap of vdd_vco stood in for it, and the tap's first capacitor, 20 pF of gate oxide, leaked enough at 125 C to pull the level from 0.60 V to 0.48 V at slow. The regulator's reference now sits at 0.55 V, so the tap is gone and the amplifier takes the reference itself.

## Varactor centring

With the channel at a 0.6 V level less one threshold (0.17 V at tt, 0.20 V at slow), the capacitance step lay near the top of the window, and the gain at 0.35 V fell to 0.55 to 0.57 of mid-window at slow. With the 0.55 V reference the channel sits at 0.15 V at slow and the lowest gain ratio in band 16 is 0.64. A 6 kohm resistor under the follower lowers the channel by 47 mV, which raises that ratio to 0.69 and balances the tuning range on either side of mid-window (35 and 43 MHz at slow in band 16). The follower tracks the varactor's threshold over temperature, and the channel moves from 0.05 V at -40 C to 0.12 V at 125 C at slow.

## Channel return at 20 MHz

With 1 pF from the channel bias node to ground, the pushing deck with the regulator (fits.supply_pushing at tt, band 20, 0.6 V, the regulator's first cut) read 11.9 MHz/V at 20 MHz. vdd_vco carried 0.67 mV of the 10 mV ripple and the channel bias node 0.40 mV, because the coupling capacitors pass the tank's common mode to the channel and 1 pF is 8 kohm at 20 MHz. With 10 pF of cap_cmim the channel bias node carries 0.10 mV and the same run reads 2.2 MHz/V. Moving the prescaler to a steady supply in the same deck raised the figure from 11.9 to 17.1 MHz/V, so the prescaler's own supply path on vdd partly cancels the oscillator's.

## Pushing at DC

The regulator's first reference moved 4.9 mV for 50 mV of vdd at tt, and vdd_vco 5.7 mV. The core's sensitivity to vdd_vco at DC is about -39 MHz/V, so the vco bench at tt read -7.4 MHz/V at DC against vdd, with 1.1, 2.0 and 1.0 MHz/V at 1, 5 and 20 MHz. The regulator's second cut runs its reference from vdd_vco, and vdd_vco then moves 0.04 mV for 50 mV of vdd in an operating point at tt.

## First time step of the pushing deck

With the regulator in the deck, the operating point needs gmin stepping, and for some bands and netlist orders the first time step after it failed with a time step too small at the ground source. A shunt of 1e12 ohm on every node (rshunt) let the run at tt start but not the one at slow, whose operating point needed source stepping. A shunt of 1e9 ohm lets both start, and it draws about 1 nA a node. At fast the quiet pushing run still failed in the same way after source stepping, so the operating point of the deck with the regulator needs a start that does not rest on stepping, and the fast corner has no pushing figure yet. Tying the decks' vss to ground without the 0 V source let the same deck of fits.divider_delay at slow run, which failed as the fast quiet run did, but the change is not in the benches and the fast run was not repeated.

## Bench figures

| Figure | tt | slow | fast |
|---|---|---|---|
| lowest and highest band frequency | 5.858 and 6.620 GHz | 5.633 and 6.427 GHz | 6.076 and 6.806 GHz |
| smallest overlap of adjacent bands | 34.2 MHz | 39.2 MHz | 31.6 MHz |
| Kvco at mid-window, lowest and highest share of it | -151 MHz/V, 0.77, 1.08 | -174 MHz/V, 0.68, 1.06 | -139 MHz/V, 0.83, 1.06 |
| band step, fine range | 23.2 MHz, 71.8 MHz | 25.0 MHz, 79.7 MHz | 20.4 MHz, 66.8 MHz |
| pushing at DC, 1, 5 and 20 MHz | 0.38, 0.68, 0.62, 1.59 MHz/V | 4.23, 3.22, 3.55, 4.68 MHz/V | not run |
| phase of the frequency against vdd at DC, 1, 5 and 20 MHz | 0, 20, 51, 88 degrees | 180, 178, 161, 122 degrees | not run |
| drift from -40 to 125 C, drift margin | 4.1 MHz, 16.7 MHz | 10.9 MHz, 12.1 MHz | 1.3 MHz, 20.0 MHz |
| power from vdd with the regulator, vdd_vco, differential peak | 6.24 mW, 0.937 V, 0.88 V | 4.96 mW, 0.940 V, 0.77 V | 7.76 mW, 0.932 V, 0.97 V |
| differential peak on a 0.90 V rail | 0.86 V | 0.75 V | not run |
| CPU time | 17.0 min | 20.3 min | |

All three runs are of commit 1367545. The tt and slow columns are the bench's print. The fast run stopped at the first time step of its quiet pushing run, and its column was computed with the bench's own functions from the band, curve, cold and hot waveforms that the run had written.
