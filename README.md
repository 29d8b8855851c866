# eskquad

eskquad is the fabric clock of a network-switch chip on IHP SG13G2. It is an integer-N charge-pump
PLL whose LC oscillator runs at 6.25 GHz and delivers 781.25 MHz to the switch fabric. The
156.25 MHz reference is quadrupled to 625 MHz by two cascaded XOR doublers, and digital period
averaging (DPA) keeps the four 625 MHz periods equal in the background by steering the four coded
edges of the first doubler. The IP runs from one 1.2 V supply, shared with switching logic, over
-40 to 125 C. Every CMOS stage that sets a clock edge runs from a regulated rail, `vdd_clk`.

```
 vdd --> clock_regulator --> vdd_clk (reference path, detector, pfd, fb and output CMOS stages)

 ref --> ref_buffer --> doubler_calibrated --> doubler_fixed --> ref_x4 --+--> pfd --> charge_pump --> loop_filter --> vco + coil
 156.25 MHz  |          (dtc A, dtc B, xor)     (dtc, xor)       625 MHz  |    ^                                          | 6.25 GHz
             |                ^ four edge codes                           |    |                                      div2_cml
             |                |                                           v    fb <-- div5 <-----------------------------+ 3.125 GHz
             |              dpa <-- early -- period_detector <-- ref_x4        625 MHz                                   |
             +--> divide by 2 --> clk_logic (78.125 MHz) --> logic                           div2_cml --> div2_cml --> output_buffer --> clk_out
                                                                                                                          781.25 MHz
```

The circuits are hand-written SPICE subcircuits in `circuits/`, one block a file, with the reason
for each device size beside it. The DPA is synthesisable SystemVerilog in `rtl/`. Benches in
`benches/` are ngspice decks written by Python commands that `signoff` runs at each corner.

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed by the named
bench under `signoff sim signoff/eskquad.toml BENCH --corner CORNER` or by a whole `signoff run`.
Random jitter and phase noise are not estimated yet. Limits are the specification's, except the
rows marked as the project's own, which come from the block budgets and the design review.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| lowest band frequency over vctrl 0.35 to 0.85 V | 5.764 GHz | 5.532 GHz | 5.973 GHz | at most 6.10 GHz | vco |
| highest band frequency | 6.837 GHz | 6.646 GHz | 6.981 GHz | at least 6.40 GHz | vco |
| smallest overlap of adjacent bands | 24.7 MHz | 28.9 MHz | 13.3 MHz | at least 1 MHz | vco |
| Kvco at mid-window, band nearest 6.25 GHz | -175 MHz/V | -210 MHz/V | -123 MHz/V | | vco |
| smallest Kvco over the window, share of nominal (own row) | 0.51 | 0.37 | 0.80 | at least 0.6 | vco |
| pushing (own row) | 0.37 MHz/V | 26.2 MHz/V | 23.0 MHz/V | at most 5 MHz/V | vco |
| drift from -40 to 125 C at fixed band and vctrl (own row) | 16.9 MHz | 32.7 MHz | 2.3 MHz | at most 25 MHz | vco |
| oscillator power | 5.65 mW | 4.01 mW | 8.37 mW | | vco |
| static phase error at the PFD, no trim | 3.0 ps | 4.0 ps | 0.4 ps | at most 20 ps | pfd_cp |
| PFD reset pulse (own row) | 211 ps | 277 ps | 158 ps | 150 to 250 ps | pfd_cp |
| pump up and down mismatch over vtune 0.35 to 0.85 V (own row) | 0.41 % | 0.65 % | 0.68 % | at most 1 % | pfd_cp |
| missing-edge guard, time to tristate (own row) | 2.53 ns | 3.47 ns | 1.82 ns | at most 2.4 ns | pfd_cp |
| regulator rejection, worst of 1, 5 and 20 MHz at the trough (own row) | 34.4 dB | 29.0 dB | 36.3 dB | at least 26 dB at slow | regulator |
| pass device headroom at the trough | -4 mV | -38 mV | 19 mV | | regulator |
| regulator output noise at 1 MHz (own row) | 12.1 nV/rtHz | 13.8 nV/rtHz | 11.2 nV/rtHz | at most 50 | regulator |
| DTC step (own row) | 0.78 ps | 0.96 ps | 0.62 ps | at most 1.0 ps | dtc |
| DTC full scale (own row) | 3.24 ns | 3.99 ns | 2.57 ns | at least 2.5 ns | dtc |
| DTC largest local step error (own row) | 0.27 LSB | 0.39 LSB | 0.31 LSB | at most 0.5 LSB | dtc |
| highest div5 input frequency, worst of -40 and 125 C (own row) | 4.28 GHz | 3.66 GHz | above 4.5 GHz | at least 3.59 GHz | div5 |
| quadrupler period spread before DPA, 45 % duty | 837 ps | 674 ps | 1372 ps | reported | quadrupler |
| quadrupler period spread after DPA, 45 % / 55 % duty | 0.78 / 0.73 ps | no convergence | 0.37 / 0.21 ps | at most 4 ps | quadrupler |
| the same, worst of five mismatch samples, 45 % / 55 % duty | 1.15 / 1.75 ps | | | at most 4 ps | quadrupler |
| ref_x4 rising edges per reference period from the defaults | 4 | 4 (also at -40 C) | 4 | 4 | quadrupler |
| period monitor reading error, worst before and after DPA, 45 % duty | 0.97 ps | not measured | 7.8 ps (55 %) | at most 3 ps | detector |
| settling run: largest PFD error over the last 64 cycles, 45 % / 55 % duty | 400 / 691 ps | | | at most 30 ps | loop |
| settling run: mean frequency error over the same cycles, 45 % / 55 % duty | 453 / 6554 ppm | | | at most 100 ppm | loop |
| whole transistor deck, ten cycles: count error, both duties | 0 | | | 0 | cycles |
| whole transistor deck, ten cycles: correction ratio, 45 % / 55 % duty | 1.76 / 1.77 | | | at least 0.5 | cycles |
| whole transistor deck: supply power in lock, both duties | 19.8 mW | | | at most 40 mW | cycles |
| MOSFETs of the whole transistor deck | 681 | | | at most 1,000 | cycles |

The quadrupler, vco and pfd_cp figures and the detector figure at tt come from a whole
`signoff run` of the same circuits that was stopped before it finished. The loop figures come
from `make lock-typical` and the cycles figures from single-bench runs of the cycles bench at
typical, one a duty. The rest come from single-bench runs at each corner. The loop does not yet
settle in the settling run, and the causes found so far are in `doc/notes/loop-dpa-divergence.md`
and in `signoff/pending`. In the ten-cycle run the pump's charge per cycle grows over the
window to about 2.5 times I_cp times the PFD error, for a cause not yet found. Slow
corner figures that miss a limit stand in `signoff/pending` with their causes.

## Sign-off

The project needs the command `signoff`, which runs every bench of `signoff/eskquad.toml` at the
typical, slow and fast corners of process, supply and temperature and holds each figure to the
specification's limits, copied unchanged into `signoff/eskquad.limits.toml`. The last line of a
run is its verdict, and only SIGNOFF PASS is signed off. Rows not met yet and parts not built yet
are listed, each with its reason, in `signoff/pending`, which CI prints.

## Commands

The main job, the loop's two runs at the typical corner (the settling run and ten reference
cycles of the whole transistor deck), printing their lock figures:

    make lock-typical

The tests, as CI runs them (unit tests of the measurement code, then the whole sign-off run, then
the list of open items):

    bash .ci/run

CI installs what it needs, runs the tests and the whole `signoff run`, and prints
`signoff/pending`. No whole run of this tree has finished yet, so its wall time is not recorded.
A stopped run spent 52 minutes in the specification's benches on 8 cores. The longest single runs
are the ten-cycle whole-deck run (about 28 CPU-minutes at typical, down from 38), the settling
run (about 30) and the detector bench (about 17), against the plan's 20, 20 and 6.
