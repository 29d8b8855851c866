# Model: supply-induced jitter at slow over its limit

The model bench reads the supply-induced jitter as the peak-to-peak of a sine at the ripple
frequency, fitted together with a straight line to the difference between the clk_out edges of a
run with 10 mV of ripple on vdd and of the same run without it. The grid runs from 1 to 3 MHz in
steps of 0.25 MHz and on at 4, 5, 7, 10, 15 and 20 MHz.

In the model bench at slow and 45 % duty (signoff sim, run folder build/signoff/model_slow_45, the
model fitted to the schematic at commit 69ff9b5) the worst was 7.51 ps at 2 MHz, against 6 ps. It
was 6.84 ps at 1 MHz, 7.35 ps at 1.5 MHz, 7.46 ps at 2.5 MHz, 4.76 ps at 5 MHz and 0.79 ps at
20 MHz, and each fit left a residual of at most 0.013 ps. The earlier reading, a straight line
removed over the record, gave 8.57 ps at 2 MHz for the same fits. That oscillator was still on vdd,
with 22.6 MHz/V of pushing at DC, which the model took at every ripple frequency.

The model run at 2 MHz with one supply path at a time, on that run's fitted parameters, gave the
split below. The paths add as phasors to the whole, because the loop is linear in the ripple.

| Path alone at 2 MHz | ps p-p | phase against the ripple, degrees |
|---|---|---|
| oscillator pushing, 22.6 MHz/V | 4.38 | 174 |
| reference path, -3.59 ps/mV of vdd_clk behind 29.0 dB | 3.04 | 140 |
| output path, -0.92 ps/mV | 0.65 | 180 |
| feedback divider, -0.27 ps/mV | 0.23 | -40 |
| pump current, 0.04 % for 10 mV | 0.00 | |
| all paths together | 7.51 | 163 |

Over the whole grid on the same parameters, the model gave 3.39 ps without pushing, 5.15 ps with
10 MHz/V and 6.08 ps with 15 MHz/V (in phase with vdd at every frequency), so the row can be met at
slow once the oscillator's pushing at 1 to 3 MHz is below about 14 MHz/V. The oscillator on its own
rail (vdd_vco and vco_regulator) was merged but not yet run in the model bench, because its fit
stops (see the note on the oscillator fit on its own rail). The reference path is 0.12 ps/mV of vdd
against the 0.05 ps/mV of the supply budget, from the dtc ramps.
