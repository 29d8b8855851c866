# div5 fb edges into the pfd

The pfd's two input buffers must see like edges, within 5 ps. ref_x4 comes from the xor_gate's
output buffer, an inverter of 2 / 1 µm driving one of 4 / 2 µm. fb came from a single inverter of
2 / 1 µm behind the resistor-loaded stage, and rose in 103 ps at tt and 191 ps at slow into the
pfd and the 10 fF wire, against ref_x4's 72 and 101 ps. At slow the resistor-loaded node also gave
that inverter a slow input, so fb's edge grew faster across the corners than ref_x4's.

fb now ends in three inverters. The first two, 2 / 1 µm, restore a CMOS edge after the resistor
load and keep fb's polarity, and the last was sized on the fb chain of the loop bench (div2_cml and
div5 driven as in the div5 bench, fb loaded by a pfd and the wire), run alone at tt and slow.

| fb output stage | Rise, tt / slow | Fall, tt / slow |
|---|---|---|
| one inverter of 2 / 1 µm (before) | 102.7 / 191.1 ps | 91.6 / 217.3 ps |
| from sn, 2 / 1 µm, then 4 / 2 µm | 49.5 / 72.0 ps | 48.9 / 80.3 ps |
| from sn, 2 / 1 µm, then 3 / 1.5 µm | 57.5 / 82.5 ps | 56.0 / 87.7 ps |
| from sn, 2 / 1 µm, then 2 / 1 µm | 76.6 / 108.9 ps | 75.9 / 114.7 ps |
| from sn, 2 / 1 µm, then 2.2 / 1.1 µm | 71.2 / 101.4 ps | 70.0 / 106.4 ps |
| from sn, 2 / 1 µm, then 2.2 / 1.35 µm | 72.0 / 102.7 ps | 58.3 / 89.7 ps |
| from sn, 2 / 1 µm, then 2.2 / 1.2 µm | 71.5 / 101.9 ps | 64.6 / 98.7 ps |
| from sp, two of 2 / 1 µm, then 2.2 / 1.2 µm (kept) | 70.9 / 101.3 ps | 63.3 / 93.2 ps |
| ref_x4 in the settling run | 72.4 / 101.4 ps | 65.3 / 94.0 ps |

Edge times are 20 to 80 % of vdd_clk, from ngspice runs of that chain's deck on the schematic. The
kept stage matches ref_x4's rise within 1.5 ps and its fall within 2 ps at both corners. Its driver
resistance, from the shift of the 50 % crossing with 20 fF more on fb, is 2.72 kohm at tt and
3.93 kohm at slow on the rising edge, against 4.11 and 5.86 kohm before. The ratio of the two
corners now follows ref_x4's, because both end in the same kind of CMOS pair.

The first try took the output stage from sn and used two inverters. The div5 bench at slow then
printed 3.5 GHz for divider_speed (`signoff sim`, folder build/signoff/div5_slow_1 of the branch),
because the counter divided by 6 from 3.53 GHz at both -40 and 125 C, where the tree without the
change divides at 3.6875 GHz cold. The coupling capacitor's kick reaches the counter's input
stages through xrout and the shared bias node vcm, and in the other phase it moved the counter
clock's duty out of its narrow window. The stage is again coupled from sp, and a third inverter
keeps fb's polarity. The toggle decks of that bench run alone with the kept stage divided by 5 at
3.531 and 3.625 GHz at -40 C and at 3.625 GHz at 125 C.
