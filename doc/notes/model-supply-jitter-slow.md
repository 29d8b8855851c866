# Model: supply-induced jitter at slow over its limit

The model bench at slow and 45 % duty gives 8.57 ps peak-to-peak at clk_out for 10 mV of ripple
at 2 MHz (7.67 ps at 1 MHz, 4.88 ps at 5 MHz), against 6 ps. The reference path, the reference
buffer and the quadrupler at the register defaults into the pfd input, moves by -3.59 ps per mV
of vdd_clk, the feedback divider by -0.27 ps/mV and the output path by -0.92 ps/mV. The
regulator's 29.0 dB at the trough leaves 0.35 mV of the ripple on vdd_clk, so the reference path
alone shifts ref_x4 by about 1.3 ps, which the loop passes to the output below its bandwidth,
on top of the oscillator's 22.6 MHz/V of pushing through the error transfer. The supply budget
allows 0.05 ps/mV of vdd for the reference path less the divider, and this is about 0.12 ps/mV.

The dtc ramps set most of that sensitivity. The figure was measured at the register defaults, and
the converged codes at slow could not be used because the dpa RTL ends its start read there with
range_exhausted. No fix is made here. The dtc's supply sensitivity or the regulator's rejection at
slow has to improve for the row to be met; the model was not run with smaller figures to find by
how much.
