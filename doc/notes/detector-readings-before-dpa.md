# Detector bench: readings before DPA at the lower register defaults

With the register defaults at 220 and 1640 the four periods before DPA span about 1.1 to 2.44 ns
at typical and 0.88 to 2.65 ns at fast, and the period monitor's worst reading error before DPA
was 9.7 and 20.9 ps at typical (45 and 55 % duty) and 11.6 and 11.0 ps at fast, against 0.36 to
0.73 ps after DPA. At slow the bench stopped with "a ref_x4 falling edge lies outside its state".
These figures and the readings below come from the last whole run on the schematic. Three
separate causes were found in its logs and waveforms.

The detector dtc's delay is bowed. The dtc bench at typical gives 859, 818, 791 and 775 ps for
each 1024 codes from 0 to 4095, so the step falls by about 10 % across the range. A quadratic in
the reading fits the eight periods of each detector run (before and after DPA) within 0.4 ps at
typical and 45 % duty and within 2.5 ps at fast, with a local step of 0.84 ps near code 600 and
0.77 ps near 2200 at typical (0.65 and 0.62 ps at fast), and its curvature matches the dtc
bench's. The row's single step, fitted over both sets, therefore leaves 7 to 15 ps on readings
that lie 800 to 1700 codes apart. After DPA all four readings lie within 25 codes and the bow
does not show. The cause of the bow inside the dtc is not established.

At typical and 55 % duty T1 was read as 2047 against about 2120. The first decision of its read,
at code 2048 with select 1, measured T0 instead: the start edge came 1.17 ns after clk_logic,
where T0 starts, and not 2.28 ns after it, where T1 starts, so the search cleared its top bit
and every later decision said early. With the defaults at 55 % duty a ref_x4 falling edge comes
78 ps before clk_logic, which is the hazard under "Arming before the new select reaches the
decode" in detector_sampler design failures. A read whose previous period lies on the other
side of code 2048 is the one that this hazard can corrupt.

At slow the defaults give T0 = B - A of 1274 ps at 45 % duty and 1273 ps at 55 %. The state
decode samples qa and qb on ref_x4 falling, about 0.73 ns of pulse plus 0.6 ns of path after the
qa or qb edge that launched the period, so a period under about 1.33 ns lets the next state
arrive before it is sampled, as in detector bench at slow: wrong reads at the register defaults.
The bench now prints decode_setup_ps and decode_hold_ps before it stops on that check.

None of the three is a fault of the bench, and the row stays pending. The bow needs a more
linear detector dtc or a reading taken through the dtc's own measured transfer, the hazard needs
the arming edge after the select lines have settled, and the slow decode needs defaults that
keep every period above about 1.35 ns at slow or a decode that samples on the rising edge. None
of these was tried here.

The select lines now change on the falling edge of clk_logic and the sampler arms about 1 ns after
the rising edge and holds its select while armed (detector_sampler design failures), and the bench
takes the step from the detector dtc's own delays at codes around the readings. At typical and
55 % duty T1 of 2383.5 ps then read 2133, and the worst reading error before DPA was 8.98 ps, or
8.52 ps at 45 % duty, against 1.31 ps at most after DPA (`signoff sim` of the detector bench at
commit 505b606, schematic). The step deck's delays at the readings before DPA at typical and 45 %
duty give a local step of 0.84 ps near code 550, 0.81 ps near 1130 and 0.78 ps near 1330 and 2190,
so the remaining error is the dtc's bow. At slow and 45 % duty the decode hold was 53 ps and the
worst reading error before DPA 2.79 ps.
