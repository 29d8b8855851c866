# clock_regulator with no load at fast and hot

At ff, 1.14 V and 125 C with bcs passives, a crossing outside the CI corners, the regulator with
no external load sits at 1.128 V instead of about 1.0 V. The amplifier output is at the bottom of
its range (0.10 V), yet the gate driver still sinks 23 uA, which drops about 0.1 V across the 5 kohm
that holds the pass gate up. The 4000 um pass device then carries 31 uA, more than the 28 uA of the
feedback divider, so the rail rises until the two are equal. The regulator bench's load step from
zero to 8 mA therefore starts 128 mV high, and the rail is still falling toward its loaded level at
the end of the 3 us record. The step measurement crashed on that record with a numpy error. It
now fails with a plain message when the largest excursion comes after the ringing window.

The rail regulates again only with a steady load. In an operating-point run of the schematic at
that crossing, 110 uA left the rail at 1.096 V and 550 uA at 1.057 V, against 0.999 V at 8 mA. A
bleed of that size, or a pull-up on the pass gate strong enough to switch off the pass device's
leakage, changes the loop's operating point at every corner, so neither was made. In the IP the
clock stages load the rail whenever the reference runs, so the high rail is met only with the
reference stopped, and at this crossing 1.13 V stays within the 1.2 V devices' range of 1.26 V. The case is listed as unmet.
