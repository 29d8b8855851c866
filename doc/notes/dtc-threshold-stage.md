# dtc: threshold stage and the delay at code 0

The constant-slope bank described here was built and run on the dtc bench but is not in the product, whose dtc is still the first cut's variable-slope bank (dtc_constant_slope in signoff/pending).

At code 0 the delay is spent in five parts. A short run at slow (a quick deck of the dtc bench's circuit with 29 codes, schematic, the circuit of commit 3ab1746) gave these times from the input edge for the rising edge. The input inverter switches at 0.13 ns. The cells join the ramp and its start settles near 0.40 V by about 0.4 ns. The threshold inverter's output leaves vdd_clk when the ramp passes 0.39 V and reaches half the supply at 0.91 ns with the ramp at 0.45 V, since it slews at only about 1 V/ns on a ramp of 0.1 V/ns. The set inverter and the nor latch then take until 1.36 ns, because the latch's nmos can only pull qb down once set has nearly turned the 10 um pmos off, and the output driver switches at 1.48 ns. The falling edge starts from the second input inverter at 0.24 ns, its threshold inverter reaches half the supply at 1.04 ns, q falls at 1.48 ns, qb rises through the two-high pmos stack at 1.61 ns and the output falls at 1.70 ns.

The row of 0.75 ns at slow therefore needs both a faster detector and a faster latch. Each of the attempts below moved the delay at code 0 along the same trade against the lowest codes' steps, because each kept an inverter on the ramp whose transition is tens of millivolts wide at slow, and a start at code 0 that lies inside the transition shortens the first quarter's step.

## Attempts

The quick decks give the step over codes 0 to 1024 against the step over codes 0 to 4095, which is not the bench's step_bow_pct. On the unchanged circuit they gave -0.19 % (rising) and +0.02 % (falling) at slow, where the bench gives 0.36 %. The rows of the dtc bench come from `signoff sim signoff/eskquad.toml dtc --corner C` on the schematic, for the changed circuits on an uncommitted copy of this branch.

| Change | Corner, run | Delay at code 0, rise / fall | Lowest codes |
|---|---|---|---|
| none | slow, dtc bench | 1.48 / 1.70 ns | step_bow_pct 0.36 % |
| qb pulled low by a two-high nmos stack (set, input high) and high by a two-high pmos stack (reset_b straight from the threshold inverter, input low), with a weak keeper | slow, dtc bench | 1.43 / 1.56 ns | step_bow_pct 1.20 % |
| as above | tt, dtc bench | 1.16 / 1.25 ns | step_bow_pct 0.73 % |
| as above | fast, dtc bench | 0.92 / 0.98 ns | step_bow_pct 0.73 %, DNL 0.55 LSB |
| as above, with the unary cells' join pull-ups doubled to 6 um | slow, quick deck | 1.44 / 1.60 ns | -0.16 / -0.40 % |
| output stacks, with the pull-up's gate from reset_b through two inverters | slow, quick deck | 1.43 / 1.55 ns | -0.08 / -0.57 % |
| as above | fast, quick deck | 0.91 / 0.98 ns | -0.44 / -0.38 %, against -0.22 / -0.22 % unchanged |
| with the output stacks above, the threshold inverter loaded by a shorted copy of a third of its size (gain about 3), then two inverters of the same ratio, the first also with a shorted load | slow, quick deck | 1.48 / 1.56 ns | -0.89 / -1.00 % |
| as above, fixed ramp load 2.9 x 180 um | slow, quick deck | 1.14 / 1.23 ns | code 0 later than code 1, -6.5 / -10.2 % |
| threshold inverter with the shorted load, then one 4 um / 1 um inverter into the nor latch | slow, quick deck | 1.58 / 1.79 ns | -1.00 / -0.49 % |
| set and reset inverters of 0.5 um nmos and 4 um pmos, which switch when the threshold inverter has moved about 0.3 V | slow, quick deck | 1.46 / 1.69 ns | -0.19 / +0.01 % |
| as above, fixed ramp load 2.9 x 230 um | slow, quick deck | 1.32 / 1.55 ns | -0.53 / -0.51 % |
| set and reset inverters with 4 um pmos, latch pull-downs of 4 um and latch pmos of 6 um | slow, quick deck | 1.42 / 1.71 ns | -0.06 / +0.07 % |
| as above | fast, quick deck | 0.91 / 1.07 ns | -0.29 / -0.26 % |
| a 0.5 um nmos from set_b to ground with its gate on set, so that set_b falls faster once set moves | slow, quick deck | 1.48 / 1.71 ns | -0.34 / -0.05 % |
| as above, 1 um | slow and fast, quick deck | no output edge | |
| as above, 1 um in series with a 1 um nmos whose gate is the ramp | slow, quick deck | 1.49 / 1.72 ns | -0.38 / -0.09 % |

The output stacks took 0.15 ns off the falling edge and lowered the delay change with vdd_clk from 0.85 and 0.73 to 0.50 ps/mV at slow and tt, but the pmos of the falling path conducts well before reset_b reaches half the supply, which moves the falling edge's effective threshold into the inverter's transition. Driving that pmos from reset_b through two inverters kept the falling edge's delay and did not restore its lowest codes, and at fast the rising edge's lowest codes also came out short, so the early turn-on of that pmos is not the whole cause, and the cause in the stacks was not found. The doubled pull-ups loaded the input inverters and slowed the falling edge. In the chains of inverters with shorted loads the first stage followed the ramp with little lag, but each later stage of the 4 to 1 ratio charges its output through a small pmos, at 0.75 to 1.4 V/ns, and the second stage switched with its input about 30 mV below the first stage's switching level. With the smaller fixed load the start at code 0 lay above the threshold. The set inverter's output rises only once set_b has fallen to about 0.3 V at slow, because its 2 um pmos drives the latch's 10 um pmos gate with little overdrive, so feedback onto set_b from set came too late to help, and at 1 um it held set_b low after the ramp's reset. A stronger set inverter loaded the threshold inverter and gained only 0.06 ns on the rising edge, while the smaller latch pmos kept the falling edge where it was. None of these circuits was kept.

## What is left

At slow the input inverter, the join and the output driver alone take about 0.5 ns of the 0.75 ns, which leaves about 0.25 ns for the ramp, the detector and the latch together. A differential pair against the replica level of dtc_bias was not tried. Its input sits near 0.45 V at slow, so an nmos pair has no room for its tail, and a pmos pair's tail keeps under 0.1 V of the 1.01 V of vdd_clk (estimated from the levels in these runs, not simulated). The bank stays out of the product, and its rows stay in signoff/pending.
