# eskquad

eskquad is the fabric clock of a network-switch chip on IHP SG13G2. It is an integer-N charge-pump
PLL whose LC oscillator runs at 6.25 GHz and delivers 781.25 MHz to the switch fabric. The
156.25 MHz reference is quadrupled to 625 MHz by two cascaded XOR doublers, and digital period
averaging (DPA) keeps the four 625 MHz periods equal in the background by steering the four coded
edges of the first doubler. The IP runs from one 1.2 V supply, shared with switching logic, over
-40 to 125 C. Every CMOS stage that sets a clock edge runs from a regulated rail, `vdd_clk`, and
the oscillator runs from a rail of its own, `vdd_vco`, whose reference follows neither vdd nor
temperature.

```
 vdd --> clock_regulator --> vdd_clk (reference path, detector, pfd, fb and output CMOS stages)
 vdd --> vco_regulator ----> vdd_vco (oscillator core, coil centre tap, oscillator bias and band-bit drivers)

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

From reset until band search has chosen a band, the logic holds vtune at mid-window and keeps the
pump off, so that each count window measures a band at one tuning voltage. The top level takes
both controls from the logic as logic levels on vdd.

| Port | High | Circuit |
|---|---|---|
| vtune_hold | vtune at mid-window | loop_filter connects a divider of vdd_vco to its zero node through switches at the divider's ends, and vtune and vctrl follow through the filter's resistors |
| pump_enable | pump on | pfd forces both pump switches to their idle side while it is low, through the node by which the missing-edge guard tristates the pump |

The hold's level is a fixed share of vdd_vco, so it follows neither vdd nor temperature, and the
divider draws current only while it holds. The pump's sources keep steering into the idle node
while the pump is off, so releasing it leaves no charge on vtune.

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed by the named
bench in one whole `signoff run`, made by `.ci/run` in a clean clone of commit f7e1b61 with an
empty HOME. Random jitter is an estimate, given under Jitter estimate below. Limits are the specification's,
except the rows marked as the project's own, which come from the block budgets and the design
review.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| lowest band frequency over vctrl 0.35 to 0.85 V | 5.858 GHz | 5.633 GHz | 6.076 GHz | at most 6.10 GHz | vco |
| highest band frequency | 6.620 GHz | 6.427 GHz | 6.806 GHz | at least 6.40 GHz | vco |
| smallest overlap of adjacent bands | 34.2 MHz | 39.2 MHz | 31.6 MHz | at least 1 MHz | vco |
| Kvco at the lock point, band nearest 6.25 GHz | -163 MHz/V | -168 MHz/V | -135 MHz/V |  | model |
| smallest and largest Kvco over the window, share of nominal (own rows) | 0.77 / 1.08 | 0.68 / 1.06 | 0.83 / 1.06 | 0.6 to 1.6 | vco |
| pushing against vdd through vdd_vco, worst of DC and 10 mV at 1, 5 and 20 MHz (own row) | 1.19 MHz/V | 4.76 MHz/V | 2.55 MHz/V | at most 5 MHz/V | vco |
| drift from -40 to 125 C at fixed band and vctrl (own row) | 4.1 MHz | 10.9 MHz | 1.3 MHz | at most 25 MHz | vco |
| drift margin (own row) | 16.7 MHz | 12.1 MHz | 20.0 MHz | at least 0 | vco |
| vdd_vco over the oscillator's 3 to 7 mA (own rows) | 936.6 to 942.4 mV | 937.1 to 946.9 mV | 932.6 to 936.3 mV | 930 to 950 mV | regulator |
| vco_regulator rejection, worst of DC, 1, 5 and 20 MHz at the trough (own row) | 32.4 dB | 28.8 dB | 35.6 dB | at least 26 dB at slow | regulator |
| vco_regulator start-up after a 10 us supply ramp (own row) | 3.87 us | 11.71 us | 1.11 us | at most 20 us | regulator |
| vco_regulator step of 3 to 7 mA: droop, overshoot, settling to 2 mV (own rows) | 17.6 mV, 4.5 %, 21 ns | 22.7 mV, 5.7 %, 35 ns | 14.5 mV, 2.6 %, 12 ns | 30 mV, 20 %, 500 ns | regulator |
| clock_regulator rejection, worst of 1, 5 and 20 MHz at the trough (own row) | 34.4 dB | 29.0 dB | 36.3 dB | at least 26 dB at slow | regulator |
| clock_regulator output noise at 1 MHz (own row) | 12.1 nV/rtHz | 13.8 nV/rtHz | 11.2 nV/rtHz | at most 50 | regulator |
| static phase error at the PFD, no trim | 1.7 ps | 7.6 ps | 6.2 ps | at most 20 ps | pfd_cp |
| static phase error with the top level's drivers, worst of vtune 0.45, 0.60 and 0.75 V (own row) | 2.4 ps | 3.7 ps | 6.5 ps | at most 20 ps | pfd_drivers |
| the same at fast transistors and bcs passives, 1.14 V and 125 C (own row) |  |  | 7.3 ps | at most 20 ps | pfd_drivers |
| PFD reset pulse (own row) | 222 ps | 182 ps | 218 ps | 150 to 250 ps | pfd_cp |
| pump up and down mismatch over vtune 0.35 to 0.85 V (own row) | 0.41 % | 0.65 % | 0.68 % | at most 1 % | pfd_cp |
| missing-edge guard, time to tristate (own row) | 1.91 ns | 2.25 ns | 1.54 ns | 1.26 to 2.4 ns | pfd_cp |
| pump idle node from vtune at the steering edges, pump bench | 1.20 mV | 2.13 mV | 0.92 mV |  | pfd_cp |
| DTC step (own row) | 0.78 ps | 0.96 ps | 0.62 ps | at most 1.0 ps | dtc |
| DTC full scale (own row) | 3.24 ns | 3.99 ns | 2.57 ns | at least 2.5 ns | dtc |
| DTC largest local step error (own row) | 0.27 LSB | 0.39 LSB | 0.31 LSB | at most 0.5 LSB | dtc |
| highest div5 input frequency, worst of -40 and 125 C (own row) | 4.28 GHz | 3.66 GHz | 4.50 GHz | at least 3.594 GHz | div5 |
| quadrupler period spread before DPA, 45 % / 55 % duty | 1324 / 1276 ps | 818 / 757 ps | 1767 / 1731 ps | reported | quadrupler |
| quadrupler period spread after DPA, 45 % / 55 % duty | 0.91 / 1.16 ps | 0.60 / 1.18 ps | 0.52 / 0.80 ps | at most 4 ps | quadrupler |
| the same, worst of five mismatch samples, 45 % / 55 % duty | 1.30 / 1.31 ps |  |  | at most 4 ps | quadrupler |
| ref_x4 rising edges per reference period from the defaults | 4 / 4 | 4 / 4 | 4 / 4 | 4 | quadrupler |
| period monitor reading error, worst before and after DPA, 45 % / 55 % duty | 8.52 / 8.78 ps | 1.30 / 3.21 ps | 10.89 / 11.47 ps | at most 3 ps | detector |
| settling run: largest PFD error over the last 64 cycles, 45 % / 55 % duty | 6.5 / 5.7 ps | 11.7 / 11.8 ps | 13.3 / 12.6 ps | at most 30 ps | loop |
| settling run: mean PFD error over the same cycles, 45 % / 55 % duty | 2.7 / 2.7 ps | -8.8 / -8.8 ps | 8.1 / 7.9 ps |  | loop |
| settling run: mean frequency error over the same cycles, 45 % / 55 % duty | 29.1 / 28.0 ppm | 19.4 / 17.7 ppm | 51.0 / 51.9 ppm | at most 100 ppm | loop |
| settling run: pump idle node from vtune 100 ps before the ref_x4 edges, 45 % / 55 % duty (own row) | 1.19 / 1.21 mV | 0.66 / 0.66 mV | 0.34 / 0.33 mV | at most 3 mV | loop |
| model against settling run after the step, 45 % / 55 % duty | 5.2 / 5.0 % | 11.6 / 11.9 % | 4.8 / 5.0 % | at most 20 % | loop |
| whole transistor deck, ten cycles: count error, 45 % / 55 % duty | 0 / 0 | 0 / 0 | 0 / 0 | 0 | cycles |
| whole transistor deck, ten cycles: correction ratio, 45 % / 55 % duty | 0.84 / 0.82 | 2.04 / 1.90 | 0.76 / 0.73 | at least 0.5 | cycles |
| whole transistor deck: supply power in lock, 45 % / 55 % duty | 21.3 / 21.3 mW | 16.2 / 16.2 mW | 27.0 / 27.0 mW | at most 40 mW at tt | cycles |
| MOSFETs of the whole transistor deck | 810 |  |  | at most 1,000 | cycles |
| spur at 156.25 MHz after DPA, on the oscillator's phase, 45 % / 55 % duty | -116 / -112 dBc | -101 / -107 dBc | -115 / -110 dBc | at most -42 dBc | model |
| spur at 312.5 MHz, 45 % / 55 % duty | -144 / -134 dBc | -129 / -129 dBc | -129 / -142 dBc | at most -42 dBc | model |
| spur at 625 MHz, 45 % / 55 % duty | -164 / -163 dBc | -160 / -160 dBc | -147 / -146 dBc | at most -42 dBc | model |
| supply-induced jitter, 10 mV at the worst of 1 to 20 MHz, 45 % / 55 % duty |  | 2.70 / 2.70 ps |  | at most 6 ps at slow | model |
| random jitter, 10 kHz to 100 MHz at clk_out, estimated | 257 fs |  |  | at most 1.5 ps (stretch 1.2) | model |
| cold start, reset to locked, in the model with the logic, 45 % / 55 % duty | 29.3 / 29.3 us | 29.3 / 29.3 us | 29.3 / 29.3 us | stretch, at most 20 us | model |
| cold start: band locked against the band nearest 6.25 GHz at mid-window | 14, 14 | 6, 6 | 24, 24 | the same band | model |
| cold start: vtune at lock from mid-window | 0.040 V | 0.047 V | 0.085 V | at most 0.12 V | model |
| cold start: static phase error of the pfd_cp bench's loop deck at that vtune | 0.53 ps | 7.55 ps | 6.50 ps | at most 20 ps | model |
| vtune hold level and its resistance onto the filter's zero node | 0.600 V, 1.57 kohm | 0.604 V, 1.77 kohm | 0.597 V, 1.40 kohm |  | model |

The whole transistor deck's MOSFETs, counted from the netlists, are below by block.

| Block | MOSFETs an instance | Instances | In the deck |
|---|---|---|---|
| dtc | 82 | 4 (two in doubler_calibrated, one in doubler_fixed, one in period_detector) | 328 |
| detector_sampler | 82 | 1 | 82 |
| pfd | 81 | 1 | 81 |
| div5 | 54 | 1 | 54 |
| vco | 53 | 1 | 53 |
| charge_pump | 48 | 1 | 48 |
| div2_cml | 13 | 3 | 39 |
| vco_regulator | 35 | 1 | 35 |
| xor_gate | 14 | 2 | 28 |
| output_buffer | 23 | 1 | 23 |
| ref_buffer | 17 | 1 | 17 |
| clock_regulator | 9 | 1 | 9 |
| dtc_bias | 7 | 1 | 7 |
| loop_filter | 6 | 1 | 6 |
| whole deck |  |  | 810 |

The oscillator's pushing at each ripple frequency, from the vco bench in the same run, is below.
The phase is that of the frequency against the ripple on vdd.

| Corner | DC | 1 MHz | 5 MHz | 20 MHz |
|---|---|---|---|---|
| tt | 0.39 MHz/V | 1.19 MHz/V at -24 deg | 0.51 MHz/V at -34 deg | 1.19 MHz/V at 79 deg |
| slow | 4.20 MHz/V | 3.19 MHz/V at 180 deg | 3.63 MHz/V at 163 deg | 4.76 MHz/V at 123 deg |
| fast | 0.32 MHz/V | 1.21 MHz/V at -164 deg | 2.55 MHz/V at 168 deg | 2.28 MHz/V at 141 deg |

In the model bench at slow of commit 7055461 (`signoff sim`), which gave 2.85 ps, the
supply-induced jitter was worst at 1 MHz. There, run alone in the model, the reference
path gives 2.95 ps, the output path 0.65 ps, the oscillator's pushing 0.60 ps, the feedback divider
0.22 ps and the pump's current 0.001 ps, which add as phasors to 2.85 ps.

The settling run starts from the DPA's converged state, with fb at the offset at which the pfd and
pump give no charge, found by short runs of the same deck with vtune held. fb reaches the pfd with
the edge times and source resistance of the div5 retimer, measured at the corner. div5's fb
output ends in inverters like the xor_gate's output, so fb's edges match ref_x4's within 2 ps at
tt and slow (note on div5 fb edges into the pfd). Every unmet row stands in `signoff/pending`
with its cause.

The pfd_drivers bench gives the pfd and pump the top level's own edges. ref_x4 comes from an
xor_gate fed as doubler_fixed feeds it and fb from div5 behind div2_cml, each with its wire and
next stage as in eskquad, all on one clock_regulator. With vtune held at 0.45, 0.60 and 0.75 V,
ref_x4 steps from 45 ps ahead of fb to 45 ps behind it in 10 ps steps, and the zero of a least
squares line through each cycle's charge on vtune gives the static phase error. Its second row
runs the fast corner at 1.14 V and 125 C.

### Jitter estimate

`model/budget.py` estimates random jitter at clk_out from 10 kHz to 100 MHz. ngspice's devices
are silent in transient, so no figure here is the jitter of a transient. Each block's noise comes
from `.noise` at the bias point of its edge, divided by the slew of that edge in a short transient
of the block; the oscillator's comes from `.noise` of the tank held at 16 points of its cycle,
weighted by the impulse sensitivity that 24 small charge kicks in one transient measure. The
regulator's output noise reaches the edges through the supply sensitivities of the reference,
feedback and output paths, measured with vdd_clk raised by 10 mV. The loop's transfer functions
use the fitted Kvco and the filter values. The model bench calls it at typical; run alone it fits
the oscillator itself, and `--plot` writes doc/plots/phase_noise.png (matplotlib, not needed by CI).
The figures below are those of the model bench at typical and 45 % duty in the whole run of
commit f7e1b61, with the oscillator and its regulator in the oscillator's decks. The plot doc/plots/phase_noise.png comes
from an earlier run of `python3 model/budget.py --plot` on the tt schematic, before the oscillator
had its own rail, which gave 275 fs. The oscillator regulator's own noise reaches the estimate only
through the tank decks, which hold the regulator.

| Source | Estimated jitter |
|---|---|
| vco, from tank noise and impulse sensitivity | 72 fs |
| reference path (ref_buffer, dtc threshold and ramp current, two xor_gate) | 77 fs |
| pfd input buffers, charge_pump, loop_filter resistors | 112 fs |
| feedback divider (div2_cml, div5) | 88 fs |
| output dividers and output_buffer | 115 fs |
| clock_regulator noise through the supply sensitivities | 146 fs |
| Total (limit 1.5 ps, stretch 1.2 ps) | 257 fs |

DPA code dither is not in the estimate. The reference path moved by -2.3 ps/mV with a DC step of
vdd_clk at the register defaults, against 0.05 ps/mV in the supply budget, and that carries most of
the regulator's line.

## Corner crossings

The CI corners pair slow transistors with 125 C and fast ones with -40 C. The specification's
ranges also allow the crossings below, at which each block's shortest bench was run once, outside
CI, on the schematic. `make -k -j 3 crossings` repeats the runs. It calls
`signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0` for each bench and
crossing, into `build/signoff/x_BENCH_CROSSING`, with the printout beside it in
`x_BENCH_CROSSING.log`. `benches/crossings.toml` includes `signoff/eskquad.toml` and adds the four
corners, because `--at` sets the supply and temperature but not the resistor and capacitor corners.
It stays outside `signoff/`, so CI never runs it. The row static_phase_error_drivers_hot_low sets
1.14 V and 125 C at whatever corner is asked, so each crossing's pfd_drivers run also repeats the
bench at that supply and temperature, and the table leaves those repeats out.

| Crossing | Transistors | vdd | Temperature | rppd, rsil and cap_cmim |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| slow_bcs | ss | 1.14 V | 125 C | bcs |
| fast_wcs | ff | 1.26 V | -40 C | wcs |

Every figure below comes from the schematic and was printed by the named bench in the run
`x_BENCH_CROSSING`, made on that bench's code as commit 4bdc654 holds it, except the pfd_cp and
pfd_drivers rows, run on commit f7e1b61, and the reruns marked as such, which came after the
change that they name. A figure in bold misses its limit.

| Figure | slow_cold | fast_hot_low | slow_bcs | fast_wcs | Limit | Bench |
|---|---|---|---|---|---|---|
| regulator rejection, worst of 1, 5 and 20 MHz at the trough | 36.2 dB | 27.6 dB (bench stopped) | 27.3 dB | 36.5 dB | at least 26 dB | regulator |
| regulator output noise at 1 MHz | 10.2 nV/rtHz | 14.6 nV/rtHz (bench stopped) | 15.3 nV/rtHz | 9.8 nV/rtHz | at most 50 | regulator |
| duty error of the reference buffer | 0.24 % | **not measured** | 0.12 % | 0.10 % | at most 1 % | regulator |
| DTC step | **1.042 ps** | 0.617 ps | 0.662 ps | 0.902 ps | at most 1.0 ps | dtc |
| DTC full scale | 4.32 ns | 2.545 ns | 2.74 ns | 3.74 ns | at least 2.5 ns | dtc |
| DTC largest local step error | **0.547 LSB** | 0.423 LSB | **0.528 LSB** | 0.428 LSB | at most 0.5 LSB | dtc |
| static phase error at the PFD, no trim | 4.1 ps | 4.8 ps | 12.0 ps | 6.2 ps | at most 20 ps | pfd_cp |
| static phase error with the top level's drivers, worst of vtune 0.45, 0.60 and 0.75 V | 13.7 ps | 7.3 ps | 9.3 ps | 6.8 ps | at most 20 ps | pfd_drivers |
| PFD reset pulse | **410.8 ps** | **120.1 ps** | **141.7 ps** | 249.4 ps | 150 to 250 ps | pfd_cp |
| pump up and down mismatch over vtune 0.35 to 0.85 V | 0.19 % | 0.73 % | **1.65 %** | 0.79 % | at most 1 % | pfd_cp |
| missing-edge guard, time to tristate | **3.37 ns** | 1.28 ns | 1.99 ns | 1.82 ns | 1.26 to 2.4 ns | pfd_cp |
| pump current | 114 uA | 307 uA | 252 uA | 185 uA |  | pfd_cp |
| highest div5 input frequency, worst of -40 and 125 C | 3.656 GHz | 4.281 GHz | **3.594 GHz** (3.59375) | 4.469 GHz | at least 3.594 GHz | div5 |
| quadrupler period spread before DPA, 45 % / 55 % duty | 717 / 585 ps | 1792 / 1735 ps | **none** / 1727 ps | 929 / 895 ps | reported | quadrupler |
| quadrupler period spread after DPA, 45 % / 55 % duty | 0.78 / 1.73 ps | 0.79 / 0.26 ps | **none** / 2.09 ps | 1.28 / 0.82 ps | at most 4 ps | quadrupler |
| ref_x4 rising edges per reference period from the defaults | 4 / 4 | 4 / 4 | **none** / 4 | 4 / 4 | 4 | quadrupler |
| lowest band frequency over vctrl 0.35 to 0.85 V | 5.548 GHz | 5.980 GHz | 6.026 GHz | 5.521 GHz | at most 6.10 GHz | vco |
| highest band frequency | 6.664 GHz | 6.998 GHz | 7.085 GHz | 6.590 GHz | at least 6.40 GHz | vco |
| smallest overlap of adjacent bands | 35.7 MHz | 13.8 MHz | 20.6 MHz | 24.0 MHz | at least 1 MHz | vco |
| pushing, worst of DC and 10 mV at 1, 5, 20 MHz | **59.4 MHz/V** | **49.8 MHz/V** | **37.0 MHz/V** | **58.8 MHz/V** | at most 5 MHz/V | vco |
| drift from -40 to 125 C at fixed band and vctrl | **32.8 MHz** | 0.4 MHz | 5.6 MHz | 20.7 MHz | at most 25 MHz | vco |
| drift margin | **-6.6 MHz** | 7.2 MHz | 11.6 MHz | **-7.5 MHz** | at least 0 | vco |
| smallest Kvco over the window, share of nominal | 0.64 | **0.44** | 0.61 | **0.38** | at least 0.6 | vco |
| largest Kvco over the window, share of nominal | 1.02 | 1.18 | 1.01 | 1.01 | at most 1.6 | vco |
| period monitor reading error, worst before and after DPA, 45 % duty | **not measured** | **791.1 ps** | **not measured** | 2.995 ps | at most 3 ps | detector |
| the same after DPA alone, 45 % duty | not reached | 5.60 ps | not reached | 1.41 ps |  | detector |
| sampler flip, dtc output after the ref_x4 edge (window deck, no row) | 232.6 ps (rerun) | stopped | 205.4 ps | stopped |  | detector_window |

The regulator bench stopped at fast_hot_low after its rejection and noise runs. With no external
load the rail sits at 1.128 V there, and after the load step to 8 mA it was still falling toward
its loaded level of 0.999 V at the end of the record. The step measurement crashed on that record.
It now stops with a plain message, which the rerun printed, and the duty error was not measured
at that crossing.

The div5 bench bisects in steps of 31.25 MHz. At slow_bcs the chain divided at 3.59375 GHz and
failed at 3.625 GHz in its 125 C run, so the figure lies just below the limit. A toggle check of
the same netlist at 125 C, run alone, divided at 3.594 and 3.609 GHz.

At slow_bcs and 45 % duty the dpa RTL ran out of code range on the fitted model and did not
converge, so the quadrupler bench printed none of its rows for that duty. The oscillator figures at
the crossings are those of the first-cut oscillator on vdd, which now runs from its own rail and
has not been run at the crossings since.

The detector bench at slow_cold first stopped on its own edge measurement, which failed on a
ref_x4 edge cut by the end of a record. That was mended and the rerun reached the
read before DPA, where the sampler took 1.47 ns to resolve one close decision, start fired twice in
one logic cycle and the bench stopped. At 55 % duty it stopped on the same check. At fast_hot_low
the read before DPA took one period for another (791.1 ps), and after DPA the readings'
differences came out about 12 % short. At slow_bcs the bench stopped on the quadrupler's record at
the register defaults, whose ref_x4 falls and rises again within 166 ps without reaching 10 % of
its swing. At fast_wcs the row was met, with 5 fs to spare.

The sampler window deck (`benches/detector_window.py`) is the shortest deck that holds the
detector_sampler, but no row uses it. The quadrupler bench loads ref_x4, qa and qb with capacitors
in place of the sampler. At slow_cold the deck first stopped because the operating-point search
failed and vdd_clk began at 0.74 V. The deck now shunts every node, and the rerun
found the flip. At tt, fast, fast_hot_low and fast_wcs it stops in its fourth round because the
decisions within about 0.6 ps of the flip point are not monotonic, the sampler's slow
regeneration listed as detector_metastability. At slow the flip lies at 204.6 ps. The window
figure that the deck prints at slow, slow_bcs and slow_cold is left out, because its fit assumes a
decision within 0.25 ns, which the slow sampler does not reach.

The regulator rail with no load, the DTC step and local step error, the PFD reset pulse and guard
time, the pump mismatch, the div5 speed, the quadrupler's code range and the detector are described
in the notes clock_regulator with no load at fast and hot, dtc step and local step error at the
crossings, pfd reset pulse and guard time at the crossings, charge_pump mismatch with slow
transistors and bcs passives, div5 speed with slow transistors and bcs passives, Quadrupler with
slow transistors and bcs passives, Detector bench at slow and cold, and Detector bench at fast and
hot with low supply. None was mended in the circuit. The crossings are not CI corners, so these
cases belong in `signoff/pending` as unmet rather than in rows.

After the two measurement changes the regulator bench was rerun at tt and slow and printed 34.4 dB,
12.1 nV/rtHz and 0.13 % at tt and 29.0 dB, 13.8 nV/rtHz and 0.13 % at slow, as in the results
table. The detector bench, rerun at tt and slow at 45 % duty after its edge measurement changed,
printed 9.04 and 2.39 ps (0.26 and 1.07 ps after DPA alone), as in the results table.

The loop, cycles, model and settle_transistors benches were not run at the crossings, because each
takes far longer than a block bench. The quadrupler's five mismatch samples are judged at typical
alone and were left out. The detector bench costs about 25 CPU-minutes a run, so it ran at 45 %
duty at each crossing and at 55 % only at slow_cold.

The runs took the CPU-minutes below, from their own cpu_minutes. The window deck prints none, so
its figure is wall time on one core.

| Bench | Runs | CPU-minutes each | CPU-minutes in all |
|---|---|---|---|
| regulator | 5, two of them stopped at fast_hot_low and printed none | 0.85 to 0.90 | about 3.5 |
| dtc | 4 | 5.3 to 6.5 | 23.3 |
| pfd_cp, on commit f7e1b61 | 4 | 3.4 to 3.9 | 14.4 |
| pfd_drivers, on commit f7e1b61, with the repeats at 1.14 V and 125 C | 8 | 8.3 to 9.9 | 71.5 |
| div5, and the toggle check at 3.594 and 3.609 GHz | 4 and 1 | 6.3 to 7.2, and 0.7 | 28.1 |
| quadrupler, 45 and 55 % duty | 8 | 1.9 to 4.6 | 32.3 |
| vco | 4 | 13.0 to 14.8 | 57.0 |
| detector_window, wall time | 5 | 0.5 to 3.2 | about 11 |
| detector, 45 % at each crossing and 55 % at slow_cold, with the first slow_cold run | 6, four of them stopped early | 1.7 to 27.8 | 76.8 |
| Total at the crossings | | | about 318 |

The checks at the CI corners took 1.8 CPU-minutes for the regulator at tt and slow, 50.2 for the
detector at tt and slow, and about 7 wall-minutes for the window deck at tt, slow and fast.

## Period detector

The period detector (`circuits/period_detector.cir`) is the detector_sampler and the detector dtc,
whose return edge uses code 0. The dpa changes the select lines on the falling edge of clk_logic,
half a cycle ahead of the measurement that uses them, and the detector code on the rising edge.
The sampler arms about 1 ns after the rising edge, through a gate that conducts only while ref_x4
is high, so the arm never moves while its go flip-flop evaluates. That flip-flop takes the arm on
the ref_x4 falling edge about 1.1 ns before the start edge, so a period that starts less than about
2.2 ns after clk_logic is measured in the second reference period, up to 8.6 ns after the rising
edge and so after the next change of the select lines. The sampler therefore holds its select
while armed.

The detector bench replays the transistor quadrupler's ref_x4, qa and qb edges through 50 ohm into
the transistor period detector and reads the four periods with the dpa RTL in d_cosim, at the
register defaults (before DPA) and at the codes the dpa reaches (after DPA). The step is the
detector dtc's own. A short deck of the period detector's netlist with its sampler taken out
measures the dtc's start-to-output delay at codes three steps on each side of every reading, and
the step is the slope of a straight line through those delays. The readings' differences from
their mean, scaled by that step alone, are compared with the replayed periods' differences, and the
bench prints the step, the worst error before and after DPA and each error after DPA. A last deck
sweeps three steps around each reading after DPA and places each period's start edge 0 to 2 ns
after clk_logic in nine cases.

The figures below were printed by `signoff sim signoff/eskquad.toml detector` at each corner and
duty, at commit 505b606 on the schematic. The errors before DPA come from the first-cut dtc's
bowed step, about 0.84 ps near code 550 and 0.78 ps near 2190 at typical, across the readings at
the register defaults, and stand in `signoff/pending`.

| Corner and duty | Step | Worst reading error before DPA | After DPA | Start-edge placements read correctly | Flip width | Latest end after clk_logic | CPU-minutes |
|---|---|---|---|---|---|---|---|
| tt, 45 % | 0.808 ps | 8.52 ps | 1.31 ps | 9 of 9 | 1 step | 10.68 ns | 12.0 |
| tt, 55 % | 0.809 ps | 8.98 ps | 0.94 ps | 9 of 9 | 1 step | 10.97 ns | 11.9 |
| slow, 45 % | 1.018 ps | 2.79 ps | 1.29 ps | 9 of 9 | 1 step | 11.46 ns | 11.5 |
| slow, 55 % | 1.021 ps | 3.99 ps | 1.18 ps | 9 of 9 | 1 step | 12.06 ns | 10.7 |
| fast, 45 % | 0.627 ps | 11.25 ps | 1.07 ps | 9 of 9 | 1 step | 10.03 ns | 14.1 |
| fast, 55 % | 0.627 ps | 11.36 ps | 1.22 ps | 9 of 9 | 1 step | 10.34 ns | 12.7 |

The limit is 3 ps before and after DPA. The latest end is the last fall of start or of the dtc
output after the clk_logic edge of its cycle. It exceeds the 10 ns given under Quadrupler and DPA
in eskquad architecture at every corner, because a period that starts in the second reference
period ends up to 2.1 ns later, and at slow and 55 % duty it leaves 0.74 ns before the next rising
edge, where the decision is retimed.

The arming window and the select hold add 18 MOSFETs to the sampler. The cycles bench at typical
and 45 % duty at commit ec68fc4 (`signoff sim`, schematic) printed a deck of 790 MOSFETs, a count
error of 0, a correction ratio of 1.68 and 21.28 mW, and the loop bench at the same corner, duty
and commit a lock phase error of 15.13 ps, 41.1 ppm, a model agreement of 13.1 % and an idle
offset of 1.27 mV, all within their rows.

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, under `eskquad_logic`,
which holds the sequencer, band search, lock detector, watchdog (with its Gray-coded count in the
clk_count domain), registers and the dpa. clk_count is fb divided by four, 156.25 MHz in lock,
which only the model's dividers make, so the chip that takes the IP must divide fb by four for
it. The logic bench (`make -s logic-bench`, bench logic)
lints every top in Verilator and runs three Icarus benches and a reset test. `tb/dpa_tb.sv` runs
the dpa around the quadrupler and period detector models, `tb/logic_unit_tb.sv` runs the top
around a simple stand-in for the analog side, and `tb/logic_tb.sv` closes the loop around the
real-number model at six fitted parts (typical, slow, fast, a band range that misses the target,
a dtc range too short for the corner, and a part nine bands from mid-code). Its cases are listed
below. The benches run side by side. The reset test fails on any unknown output or register bit.
Cases that fail stay in, listed with their reasons in `tb/misses`.

| Case | Parts | Outcome asserted |
|---|---|---|
| cold start at 45, 50 and 55 % duty | typical, slow, fast, nine bands (50 % only) | lock with the dpa converged, no range_exhausted |
| calibration that can't succeed | band miss, dtc short | alarm raised, clk_out held low |
| pump dead | typical, slow | locked never rises |
| vtune held at each end of the window from lock | typical, fast | locked falls within the rule's windows and never rises again, lock alarm |
| guard trip during the lock wait | typical | locked low until the next release |
| reference lost for 5 us in lock | typical, nine bands (stored band good and failed) | vtune held within 10 mV, relock, no clk_out period under 1.2 ns |
| detector 300 steps above and below the mean | slow, fast | the dpa converges within 20 us |

`make -s logic-bench` on the merged tree (outside signoff) printed failures = 0,
unknown_outputs = 0 and listed_misses = 13.

## Model

`model/` holds a real-number model of every block in SystemVerilog, one module a block, closed
into the loop by `model/pll_model.sv`. The oscillator integrates its phase in cycles and puts an
edge at every half cycle, and the filter takes the pump's current by fourth-order Runge-Kutta
steps of at most 0.1 ns that begin at every change of the current, so each cycle's charge is
exact. While vtune_hold is high the hold's level drives the filter's zero node through the hold's
resistance, from a filter that starts discharged, and the pfd's model forces both outputs off
while pump_enable is low or the guard is tripped, as the circuits do. Every fitted figure is a
parameter of `pll_model`, with a typical default.

| Block | Fitted at each corner from | Parameters |
|---|---|---|
| quadrupler | code sweep of the transistor quadrupler, the dpa RTL on the fitted tables, one transistor correction | dtc offset, step and path delay of each edge |
| period_detector | the same sweep | offset, step, reading errors |
| pfd, charge_pump | operating points of the pump at 0.35, 0.6 and 0.85 V, pfd and pump transients at 0 and 20 ps of input offset, ripple runs | gain, mismatch, leakage, reset pulse, skew, supply sensitivity |
| loop_filter | two small-signal runs of the drawn filter, and an operating point of two held filters on the oscillator's rail, one with 10 uA into vtune | R1, C1, C2, R3, C3, the hold's level and its resistance onto the zero node |
| vco, vco_regulator | oscillator runs with the oscillator's regulator in the bands of a binary search, at three tuning voltages, at two supplies, and with 10 mV of ripple on vdd at 1, 5 and 20 MHz less a quiet run | band table as the line through the two bands either side of 6.25 GHz, Kvco and its curvature, pushing at DC and at each ripple frequency with its phase |
| clock_regulator | ripple runs at 1, 5 and 20 MHz at the trough | rejection |
| reference, feedback and output paths | the noise budget's edge transients with vdd_clk at its level and 10 mV higher, the div5 bench's output runs 10 mV either side | signed ps/mV on vdd_clk |

`python3 benches/characterise.py model` (bench model) makes these fits and then runs the model for
the spurs at 156.25, 312.5 and 625 MHz on the oscillator's phase, the supply-induced jitter at
clk_out for 10 mV of ripple, and the cold start of the logic's top around the model. The cold
start takes vtune_hold and pump_enable from the logic only where `circuits/eskquad.cir` has them
as ports, and leaves no hold and the pump on where it has not. The bench prints the band that it
locks in against the band nearest 6.25 GHz at mid-window, vtune against mid-window, and the static
phase error of the pfd_cp bench's loop deck closed at that vtune with the fitted Kvco there. The model
takes the oscillator's pushing at the ripple frequency, interpolated between the fitted points.
supply_jitter_pp_ps is the largest peak-to-peak amplitude of a line and a sine at the ripple
frequency fitted to clk_out's time error against the same run without ripple, on a grid of
0.25 MHz from 1 to 3 MHz and at 4, 5, 7, 10, 15 and 20 MHz, because the worst lies near the loop's
peaking and a straight line over the record overstates it. At the worst frequency each supply path
is also run alone, and its share printed. The supply fits and the supply-induced jitter are made
at slow alone, where the row is judged, and jitter_fs, from the noise budget with the fitted loop,
at typical alone. Where the dpa RTL does not converge on the fitted quadrupler, the spur rows are not computed
and the supply rows run on the register defaults' edges. The loop bench runs the model fitted in the same command on the settling run's
reference step, from the same fb offset at release, and prints step_mismatch_pct, the largest
difference of the two runs' PFD error responses (each less its mean over the 16 cycles before the
step). `make model-lint` lints the model in Icarus and Verilator.

The model's figures, fitted to the schematic at each corner in the whole run, are in the results
table above.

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

It runs the ten-cycle run even when the settling run misses a row, and fails at the end if
either run missed a row or failed.

The tests (unit tests of the measurement code, then the whole sign-off run, then the list of open
items):

    make check

The whole transistor deck's settling run at typical, outside CI, is `make settle-transistors`. It
has not been run.

CI runs `bash .ci/run`, which installs the packages that the tests need, stops with a plain message
when signoff, ngspice or the kit under `PDK_ROOT` is missing, and runs `make check`. The last whole
run, of commit f7e1b61 in a clean clone with an empty HOME on 8 cores, took 5,009 s (83 minutes).
Its spec check took 4,292 s and its faults check 702 s, and the four planted faults were caught.
It ended SIGNOFF OPEN, on the rows that `signoff/pending` lists. Every bench ran every deck it
reads, because benches share no results. The runs' own cpu_minutes were as below.

| Bench | Runs | CPU-minutes each | CPU-minutes in all |
|---|---|---|---|
| loop (fb edges from div5 chains, zero-charge runs, settling run, model step) | 6 | 16.9 to 25.5 | 128 |
| cycles (whole transistor deck, ten reference cycles) | 6 | 13.6 to 16.7 | 90 |
| detector | 6 | 11.7 to 14.0 | 78 |
| vco, with the oscillator's regulator and supply ripple at 1, 5 and 20 MHz | 3 | 15.0 to 20.0 | 53 |
| quadrupler, with five mismatch samples at tt | 16 | 1.3 to 1.9 | 25 |
| model (block fits, model runs, noise budget at tt) | 6 | 4.2 to 12.7 | 48 |
| div5, dtc, pfd_cp, regulator | 12 | 0.7 to 3.3 | 28 |
| pfd_drivers, with the fast corner at 1.14 V and 125 C | 4 | 8.9 to 10.5 | 37 |
| logic (Icarus and Verilator, no corner, measured alone by `make -s logic-bench`) | 1 | 9.3 | 9 |
| Total of the spec check | | | about 496 |

Only at slow does the model bench fit the oscillator's pushing at each ripple frequency and the
supply paths, which is why it costs two to four times as much there. The planted fault in the oscillator
regulator reruns the model bench at slow at both duties, so the faults check lasts about as long as
one such run. The settling run, the ten-cycle run and the detector's three replay decks remain the
bulk, and the cuts tried on them are in the note CI over its 100 minutes.