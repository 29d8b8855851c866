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

RESULTS_TABLE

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

CI_TIME
