# dtc: threshold stage and the delay at code 0

The constant-slope bank described here was built and run on the dtc bench but is not in the product, whose dtc is still the first cut's variable-slope bank (dtc_constant_slope in signoff/pending).

At code 0 the delay is spent in five parts. A short run at slow (a quick deck of the dtc bench's circuit with 29 codes, schematic, the circuit of commit 3ab1746) gave these times from the input edge for the rising edge. The input inverter switches at 0.13 ns. The cells join the ramp and its start settles near 0.40 V by about 0.4 ns. The threshold inverter's output leaves vdd_clk when the ramp passes 0.39 V and reaches half the supply at 0.91 ns with the ramp at 0.45 V, since it slews at only about 1 V/ns on a ramp of 0.1 V/ns. The set inverter and the nor latch then take until 1.36 ns, because the latch's nmos can only pull qb down once set has nearly turned the 10 um pmos off, and the output driver switches at 1.48 ns. The falling edge starts from the second input inverter at 0.24 ns, its threshold inverter reaches half the supply at 1.04 ns, q falls at 1.48 ns, qb rises through the two-high pmos stack at 1.61 ns and the output falls at 1.70 ns.

The row of 0.75 ns at slow therefore needs both a faster detector and a faster latch. Each of the attempts below moved the delay at code 0 along the same trade against the lowest codes' steps, because each kept an inverter on the ramp whose transition is tens of millivolts wide at slow, and a start at code 0 that lies inside the transition shortens the first quarter's step.

## Attempts

The quick decks give the step over codes 0 to 1024 against the step over codes 0 to 4095, which is not the bench's step_bow_pct. On the unchanged circuit they gave -0.19 % (rising) and +0.02 % (falling) at slow, where the bench gives 0.36 %. Quick deck B is a second deck of the dtc bench's circuit, after three warm-up cycles at code 1000, with code 0 three times, 1, 2, 4, 1023 and 2048 twice each, 1024, in the later runs 2175 twice and 2176, then 3072, 4095 twice and 0 twice. On the unchanged circuit it gave -0.20 / -0.05 % at slow and -0.30 / -0.30 % at fast. The rows of the dtc bench come from `signoff sim signoff/eskquad.toml dtc --corner C` on the schematic, for the changed circuits on an uncommitted copy of this branch.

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
| an nmos pair against the replica level in place of each threshold inverter (8 um pair, 16 um tail with its gate at vdd_clk, 4 um pmos mirror, about 130 uA a ramp), the level through 5 kohm and 150 fF | slow, quick deck B | 1.50 / 1.74 ns | +0.14 / -0.55 %, a repeated code moved by up to 19 ps |
| threshold inverters of four fingers of the replica's devices (24 um / 6 um), set and reset inverters of 2 um / 4 um | slow, quick deck B | 1.46 / 1.69 ns | +0.09 / +0.09 % |
| as above | fast, quick deck B | 0.94 / 1.07 ns | -0.38 / -0.36 %, full scale 2.55 ns against 2.63 ns unchanged |
| as above, with out a nor of qb and reset in place of the output inverter | slow, quick deck B | 1.46 / 1.45 ns | +0.03 / +0.12 % |
| as above | fast, quick deck B | 0.95 / 0.95 ns | -0.35 / -0.30 % |
| as above | fast, dtc bench | 0.94 / 0.94 ns | step_bow_pct 0.33 %, DNL 0.54 LSB |
| as above, with out also pulled high by set_b beside qb (an output gate of six devices) | slow, quick deck B | 1.34 / 1.46 ns | -0.74 / +0.10 % |
| as above, with the current switches xm37 and xm38 driven by set_b and reset_b in place of qb and q | slow, quick deck B | 1.40 / 1.54 ns | -0.08 / +0.41 %, falling delays of a repeated code 2.6 ps apart |
| as above, fixed ramp load 2.9 x 200 um | slow, quick deck B | 1.17 / 1.26 ns | -5.55 / -0.17 % |
| six-device output gate without the switch change, fixed ramp load 2.9 x 200 um | slow, quick deck B | 1.13 / 1.18 ns | -8.03 / -0.37 % |
| four-finger threshold inverters, set and reset inverters of 2 um / 4 um, output nor, fixed ramp load 2.9 x 200 um | slow, quick deck B | 1.18 / 1.17 ns | -0.48 / -0.27 % |
| as above, 2.9 x 215 um | slow, quick deck B | 1.25 / 1.24 ns | -0.22 / -0.07 % |
| as above, 2.9 x 230 um | slow, quick deck B | 1.31 / 1.31 ns | -0.10 / +0.04 % |
| as above | tt, quick deck B | 1.07 / 1.06 ns | -0.15 / -0.13 % |
| as above | fast, quick deck B | 0.85 / 0.85 ns | -0.38 / -0.34 % |
| as above | slow, dtc bench | 1.32 / 1.30 ns | step_bow_pct 0.25 %, DNL 0.37 LSB |
| as above | fast, dtc bench | 0.85 / 0.85 ns | step_bow_pct 0.35 %, DNL 0.50 LSB (carry 2175 to 2176 of 0.311 ps against a mean step of 0.625 ps) |
| as above, 2.9 x 245 um | fast, quick deck B | 0.90 / 0.90 ns | -0.37 / -0.33 % |
| set and reset inverters of 2 um / 4 um and the output nor, threshold inverters of the replica's size | slow, quick deck B | 1.49 / 1.48 ns | -0.48 / -0.23 % |
| as above, fixed ramp load 2.9 x 230 um | slow, quick deck B | 1.35 / 1.33 ns | -1.02 / -0.71 % |
| as above | fast, quick deck B | 0.85 / 0.85 ns | -0.44 / -0.39 % |
| output nor alone | slow, quick deck B | 1.48 / 1.47 ns | -0.37 / -0.13 % |
| as above | fast, quick deck B | 0.94 / 0.94 ns | -0.30 / -0.26 % |
| as above | slow, dtc bench | 1.48 / 1.48 ns | step_bow_pct 0.60 %, DNL 0.29 LSB |
| as above | fast, dtc bench | 0.94 / 0.94 ns | step_bow_pct 0.31 %, DNL 0.48 LSB |
| four-finger threshold inverters, set and reset inverters of 2 um / 4 um, output nor, fixed ramp load 2.9 x 230 um, the 4-step cells 3 % smaller in area (commit b6089f7) | slow, dtc bench | 1.32 / 1.30 ns | step_bow_pct 0.25 %, DNL 0.32 LSB |
| as above | tt, dtc bench | 1.06 / 1.06 ns | step_bow_pct 0.18 %, DNL 0.42 LSB |
| as above | fast, dtc bench | 0.85 / 0.85 ns | step_bow_pct 0.35 %, DNL 0.40 LSB |
| as above, with a pmos of 147 um or 353 um on each ramp, drain on the ramp and the rest at vdd_clk, whose junction grows with the ramp voltage | fast, quick deck B | 0.93 / 0.93 and 1.03 / 1.04 ns | quarter steps still rising by 0.5 % over the range |
| commit b6089f7 with every join switch three quarters as wide | slow, quick deck B | 1.31 / 1.31 ns | -0.04 / +0.13 % |
| as above | fast, quick deck B | 0.86 / 0.86 ns | -0.13 / -0.10 %, quarter steps within 0.14 % of the mean, full scale 2.51 ns |
| commit b6089f7 with every join switch seven eighths as wide | slow, quick deck B | 1.32 / 1.31 ns | -0.05 / +0.10 % |
| as above | fast, quick deck B | 0.85 / 0.85 ns | -0.25 / -0.22 %, full scale 2.54 ns |
| as above | slow, dtc bench | 1.32 / 1.31 ns | step_bow_pct 0.26 %, DNL 0.36 LSB |
| as above | fast, dtc bench | 0.85 / 0.85 ns | step_bow_pct 0.22 %, DNL 0.51 LSB (carry 2175 to 2176 of 0.303 ps against 0.620 ps), full scale 2.54 ns |
| as above, with the off-state series caps of the 1-step and 2-step cells 6 and 7 % larger in area, for 4 % less weight | slow, dtc bench | 1.32 / 1.31 ns | step_bow_pct 0.25 %, DNL 0.39 LSB |
| as above | fast, dtc bench | 0.85 / 0.85 ns | step_bow_pct 0.21 %, DNL 0.500 LSB (falling carry 1023 to 1024 of 0.932 ps against 0.621 ps) |
| seven-eighths join switches, the series caps of the 1-step and 2-step cells 3 % larger in area, for 2 % less weight (commit 4e78de5) | slow, dtc bench | 1.32 / 1.31 ns | step_bow_pct 0.26 %, DNL 0.33 LSB |
| as above | tt, dtc bench | 1.07 / 1.06 ns | step_bow_pct 0.16 %, DNL 0.39 LSB |
| as above | fast, dtc bench | 0.85 / 0.85 ns | step_bow_pct 0.21 %, DNL 0.45 LSB |
| none, at commit 826e680 | slow, dtc bench | 1.48 / 1.70 ns | step_bow_pct 0.36 % |
| none, at commit 826e680 | tt, dtc bench | 1.19 / 1.35 ns | step_bow_pct 0.18 %, DNL 0.50 LSB, 0.842 mW |
| none | slow, quick deck of 25 codes | 1.48 / 1.70 ns | -0.11 / -0.10 % |
| auto-zeroed stage in place of each threshold inverter and its small inverter, coupling and sampling caps of 54 fF, a 1 um / 2 um first stage and a 0.5 um nmos auto-zero switch | slow, quick deck of 25 codes | 0.64 to 1.09 / 1.49 to 1.51 ns, with the code before | the auto-zero left 60 mV between the stage's input and output |
| caps of 20 fF, a 2 um / 0.5 um first stage at the ratio of the level's inverter, a 2 um auto-zero switch, the sampling cap dropped by the input itself before the cells join | slow, quick deck of 25 codes | 1.66 / 1.79 ns | -0.49 / +1.83 % |
| caps of 50 fF, an 8 um / 2 um first stage, a 4 um auto-zero switch | slow, quick deck of 25 codes | 1.56 / 1.70 ns | -0.72 / +0.05 % |
| as above, caps of 100 fF | slow, quick deck of 25 codes | 1.45 / 1.56 ns | +1.30 / +1.84 % |
| caps of 50 fF, fixed ramp load 2.9 x 200 um | slow, quick deck of 25 codes | 1.28 / 1.41 ns | -1.85 / -1.65 % |
| as above | slow, dtc bench | 1.32 / 1.45 ns | step_bow_pct 5.0 %, DNL 0.94 LSB |
| as above | tt, dtc bench | 1.06 / 1.16 ns | step_bow_pct 2.6 %, DNL 0.57 LSB, 0.888 mW |
| fixed ramp load 2.9 x 200 um and no sampling cap: the coupling cap (100 fF) holds the level while idle and a 4 um nmos moves it onto the ramp at the edge | slow, quick deck of 25 codes | 1.28 / 1.56 ns | -0.34 / -9.8 % |
| as above, 12 um switches onto the ramp, the falling one closed by the enable after its ramp's reset has opened | slow, quick deck of 25 codes | 1.16 / 1.25 ns | +3.1 / +6.1 % |
| as above | slow, dtc bench | 1.07 / 1.11 ns | step_bow_pct 15.1 %, DNL 0.78 LSB, falling step 1.017 ps |
| as above, a 16 um / 4 um first stage, a coupling cap of 200 fF, an 8 um auto-zero switch | slow, quick deck of 25 codes | 1.20 / 1.36 ns | +1.34 / +2.39 % |
| circuit in the product with cascodes on both threshold inverters, a 12 um nmos with its gate on vdd_clk and a 3 um pmos with its gate on ground | slow, quick deck of 25 codes | 1.60 / 1.82 ns | -1.50 / -1.46 % |
| as above, the pmos cascodes' gates on a local level near 0.37 V and the set and reset inverters skewed to switch near 0.65 V | slow, quick deck of 25 codes | 1.35 / 2.32 ns | +13.5 / -49 %, the falling edge's lowest codes in a dead zone |
| threshold inverters of the product with the nor latch replaced by a latch without a fight: set pulls qb down through a 4 um nmos, reset through one more inverter pulls it up through an 8 um pmos, and a weak keeper holds it | slow, quick deck of 25 codes | 1.41 / 1.50 ns | +0.08 / -0.23 % |
| as above | slow, dtc bench | 1.40 / 1.50 ns | step_bow_pct 0.45 %, DNL 0.43 LSB, step 0.919 ps |
| as above | fast, dtc bench | 0.90 / 0.95 ns | step_bow_pct 0.40 %, DNL 0.56 LSB, full scale 2.55 ns |
| as above, the steering switches driven two gates after qb | slow, dtc bench | 1.28 / 1.38 ns | step_bow_pct 0.92 %, DNL 0.25 LSB |
| as above | fast, dtc bench | 0.83 / 0.88 ns | step_bow_pct 0.38 %, DNL 0.47 LSB |
| as above, the 8 um pmos driven straight from reset_b through a 4 um pmos, without its two inverters | slow, dtc bench | 1.28 / 1.39 ns | step_bow_pct 1.76 % |
| as above | fast, dtc bench | 0.83 / 0.88 ns | step_bow_pct 0.37 %, DNL 0.48 LSB |
| delayed steering with the two inverters, fixed ramp load 2.9 x 280 um | slow, dtc bench | 1.37 / 1.47 ns | step_bow_pct 0.40 %, DNL 0.26 LSB |
| as above | fast, dtc bench | 0.90 / 0.95 ns | step_bow_pct 0.37 %, DNL 0.53 LSB |
| commit b6089f7 with the cells joined and the reset released at the other ramp's crossing, the current switched by the input and the latch and dumped while both ramps are idle (below) | slow, quick deck B | 1.47 / 1.41 ns | -0.32 / -0.28 %, carries 1023 to 1024 of 1.98 / 1.91 ps and 2175 to 2176 of 1.97 / 1.78 ps against a mean step of 0.97 ps |
| as above, fixed ramp load 2.9 x 150 um | slow, quick deck B | 1.07 / 1.01 ns | -0.26 / -0.09 %, carries of 1.76 to 1.85 ps, the first 1023 after code 4 27 ps short of the second (rising) |
| as above, 2.9 x 120 um | slow, quick deck B | 0.94 / 0.85 ns | -1.76 / +0.06 %, carries of 1.66 to 1.87 ps, the first 1023 after code 4 53 ps short of the second (rising) |
| reset and join ended by a fixed delay of two long inverters after late_b in place of the other ramp's crossing, 2.9 x 230 um | slow, quick deck B | 1.47 / 1.43 ns | +1.37 / +1.52 %, carries of 1.95 to 2.01 ps against a mean step of 0.95 ps |
| as above, 2.9 x 150 um | slow, quick deck B | 1.06 / 1.02 ns | +0.94 / +1.18 %, carries of 1.81 to 1.85 ps, repeated codes within 4 ps |
| as above, 2.9 x 120 um | slow, quick deck B | 0.94 / 0.87 ns | -1.45 / +1.19 %, carries of 1.78 to 1.81 ps |
| as above, 2.9 x 150 um | fast models at 125 C, quick deck B | 0.71 / 0.70 ns | -0.88 / -1.14 %, the floating start at code 0 falls 0.08 mV in 1.5 ns |
| as above, with the pull-ups driven from the join line through two inverters, so that they close after the reset opens, 2.9 x 150 um, 32 um dump | slow, quick deck B | 1.10 / 1.05 ns | +2.51 / +2.75 %, carries of 1.47 to 2.02 ps |
| as above without the two inverters, 32 um dump, 2.9 x 230 um | slow, quick deck B | 1.50 / 1.46 ns | +2.38 / +2.43 %, carries of 0.93 to 1.25 ps against a mean step of 0.95 ps |
| as above, 2.9 x 150 um | slow, quick deck B | 1.09 / 1.05 ns | +1.84 / +1.99 %, carries of 0.90 to 1.25 ps |
| as above, 2.9 x 120 um | slow, quick deck B | 0.96 / 0.90 ns | +0.52 / +1.90 %, carries of 0.94 to 1.23 ps |
| as above, 2.9 x 100 um | slow, quick deck B | 0.91 / 0.79 ns | -3.87 / +1.80 %, codes 0 to 4 within 1 ps of each other on the rising edge, while the falling edge keeps steps of 0.9 ps there |
| 2.9 x 120 um, with the steering nands' nmos doubled to 8 um | slow, quick deck B | 0.95 / 0.84 ns | -2.87 / +1.89 %, carries of 1.0 to 1.2 ps |
| commit b6089f7 with only the steering by the input and the latch and the 16 um dump, cells joined and reset released at the edge as before | slow, quick deck B | 1.44 / 1.50 ns | -0.47 / -0.38 %, carries of 1.38 to 1.64 ps against a mean step of 0.975 ps |
| as above, 32 um dump | slow, quick deck B | 1.47 / 1.53 ns | +0.57 / +0.52 %, carries of 0.52 to 0.73 ps |

The output stacks took 0.15 ns off the falling edge and lowered the delay change with vdd_clk from 0.85 and 0.73 to 0.50 ps/mV at slow and tt, but the pmos of the falling path conducts well before reset_b reaches half the supply, which moves the falling edge's effective threshold into the inverter's transition. Driving that pmos from reset_b through two inverters kept the falling edge's delay and did not restore its lowest codes, and at fast the rising edge's lowest codes also came out short, so the early turn-on of that pmos is not the whole cause, and the cause in the stacks was not found. The doubled pull-ups loaded the input inverters and slowed the falling edge. In the chains of inverters with shorted loads the first stage followed the ramp with little lag, but each later stage of the 4 to 1 ratio charges its output through a small pmos, at 0.75 to 1.4 V/ns, and the second stage switched with its input about 30 mV below the first stage's switching level. With the smaller fixed load the start at code 0 lay above the threshold. The set inverter's output rises only once set_b has fallen to about 0.3 V at slow, because its 2 um pmos drives the latch's 10 um pmos gate with little overdrive, so feedback onto set_b from set came too late to help, and at 1 um it held set_b low after the ramp's reset. A stronger set inverter loaded the threshold inverter and gained only 0.06 ns on the rising edge, while the smaller latch pmos kept the falling edge where it was. None of these circuits was kept.

## Differential stage against the replica level

An operating-point deck at slow with vdd_clk at 0.99 V and both inputs at 0.45 V checked the headroom. A pmos pair of 4 um with a 4 um tail whose gate is at ground put its common source at 0.964 V, which leaves 26 mV for the tail at 30 uA. An nmos pair of 4 um with a 4 um tail whose gate is at vdd_clk put its common source at 6.6 mV at 24 uA. Both pairs therefore work as two common-source devices with their sources at a rail, in weak inversion, which still compares the ramp with the level, because the level side is fixed.

A transient deck at slow then drove each stage with a ramp of 0.1 V/ns through the replica level of 0.4227 V (the level that the dtc bench's circuit settles to at slow, vdd_clk 1.014 V) and loaded it with a 1 um / 2 um inverter into 20 fF. The table gives the time from the ramp passing the level to each output passing half the supply, for a ramp from 0 V.

| Stage | Static current | Stage output | Inverter output |
|---|---|---|---|
| threshold inverter of the circuit, 6 um / 1.5 um | none | 262 ps | 550 ps |
| inverter of 12 um / 3 um | none | 188 ps | 462 ps |
| inverter of 24 um / 6 um | none | 155 ps | 421 ps |
| inverter of 24 um / 6 um, into a 2 um / 4 um inverter | none | 180 ps | 391 ps |
| nmos pair of 4 um, 8 um tail, 2 um pmos mirror | 53 uA | 442 ps | 782 ps |
| the same four times as wide | 269 uA | 247 ps | 564 ps |
| nmos pair of 4 um, pmos loads of 1 um diodes and 1.2 um cross-coupled devices | 49 uA | 537 ps | 949 ps |
| pmos pair of 8 um, 16 um tail with its gate at ground, 2 um nmos mirror | 688 uA | 373 ps | 732 ps |

A pair at this level runs in weak inversion, where its transconductance is its current over about 48 mV at 125 C, so its output moves at gm times the ramp's slope over its load, and it needs some hundreds of microamps a ramp to match an inverter that draws nothing while idle. Across the seven ramps of the deck that is about 2 mW, against the 4.0 mW line for the four dtcs, dtc_bias and the sampler, of which the dtcs already take most. In the dtc itself the 130 uA pair of the first new row above was slower than the inverter and let the level's kicks move a repeated code by up to 19 ps. Every stage also crossed 50 to 60 ps later when its ramp was stepped to 5 mV below the level before rising than when it started from 0 V, so a pair does not remove the start's margin below the threshold either. No pair was kept.

## Threshold stage in the circuit

A faster detector lowers the overshoot of the end voltage, and the start at code 0, which is that voltage shared with the fixed load, falls with it. With the fixed load unchanged, threshold inverters of four replica fingers and 2 um / 4 um set inverters took only 0.02 ns off the rising edge, although the stages alone are 0.16 ns faster. The fixed load then has to shrink for the delay to follow, and the four-finger threshold inverters let it shrink to 2.9 x 230 um before the lowest codes' steps at slow came out short, where inverters of the replica's size were already 1 % short. The output nor of qb and reset takes the latch's two-high pmos stack out of the falling path, so the falling edge now matches the rising one.

The 4-step cells are 3 % smaller than their first trim. Before that, every carry above them came out short at fast, by 0.5 LSB at the carry from 2175 to 2176. The unchanged circuit (commit 826e680, dtc bench) gave DNL of 0.50 LSB at tt and 0.47 LSB at fast.

At fast the quarter steps rose with the code (0.6249, 0.6242, 0.6255 and 0.6277 ps at commit b6089f7, step_bow_pct 0.35 %), and the unchanged circuit showed the same rise with 0.29 %. The join switches stay on through the ramp, and their channel charge follows the ramp voltage through the body effect, which acts as a capacitance that is larger at the low starting voltages of the high codes (the note on the start at code 0 saw a larger rise with 16 um switches). Join switches three quarters as wide flattened the quarter steps at fast to within 0.14 % in quick deck B but left a full scale of 2.51 ns, so they are seven eighths as wide, which also lowers the full scale at fast to 2.54 ns. The narrower switches made the binary cells lighter against the unary ones, which lengthened the unary carries, and the 1-step and 2-step cells, whose weight at fast was about 4 % above the rest, are 2 % lighter through larger series caps (4 % lighter overshot to 0.500 LSB on the unary carries).

The larger threshold inverters draw crossbar current while a ramp floats at its end voltage, so the dtc draws 0.90 mW at tt against 0.84 mW unchanged, with 0.74 mW at slow, 1.14 mW at fast and dtc_bias at 0.07 mW at tt. The delay's change with vdd_clk fell from 0.73 to 0.23 ps/mV at tt and from 0.56 to 0.25 ps/mV at fast.

Quick deck B at slow gave these times from the input edge at code 0 for the rising edge, on the circuit of commit b6089f7. The input inverter switches at 0.13 ns, the ramp is at 0.39 V at 0.4 ns and passes the replica level of 0.423 V near 0.65 ns, set_b reaches half the supply at 0.83 ns, set at 1.02 ns, qb at 1.20 ns and the output at 1.32 ns. On the falling edge the second input inverter switches at 0.24 ns, reset_b at 0.92 ns, reset at 1.17 ns and the output at 1.31 ns. The set and reset inverters take 0.19 and 0.24 ns because their inputs slew at only 1 to 2 V/ns, and driving the output from set_b directly (the six-device output gate above) saved 0.12 ns but moved the rising edge's effective threshold early into set_b's transition, which shortened the lowest codes' steps.

## Auto-zeroed threshold stage

The rows from the first auto-zeroed stage to the one with a 200 fF coupling cap replace each threshold inverter and its small inverter with the comparator of charge-redistribution converters. While a ramp is idle, an nmos switch shorts the first stage's input to its output, so that the input sits at the stage's own switching level, and a sampling cap on that input is charged to a level made by a shorted copy of the replica inverter of dtc_bias, a third of its size, held by 1.2 pF. The level's DC value lies 3 % above the replica's at all three corners (0.438 against 0.425 V at slow, 0.466 against 0.452 V at tt and 0.490 against 0.473 V at fast, operating points of the level inverter beside dtc_bias). At the edge the auto-zero switch opens and the sampling cap drops to ground, so a coupling cap of the same size from the ramp moves the input through the switching level where the ramp passes the level. The rising stage drives a nor and the falling stage an inverter and a nand, both with an enable that follows the input one gate after the sampling caps switch, so that neither acts while its stage is shorted. set pulls qb down through a 4 um nmos and reset_b pulls it up through an 8 um pmos, with a weak keeper between the crossings. The switches' charge is the same at every code, and so is the level's sag when the sampling caps recharge. The stage adds 16 MOSFETs to each dtc (210 against 194), 32 to the whole deck.

The quick decks of these rows ran the dtc bench's circuit with 25 codes (1000 three times, 1024 twice, 2048, 3072 and 3500, then 0, 4095, 1, 2, 4 and 0), taking the last delay of each code. The unchanged circuit gave -0.11 / -0.10 % on them.

The auto-zero removes the stage's offset but neither its lag nor the width of its transition. The coupling cap shares the ramp with the sampling cap and with the first stage's gate and Miller capacitance, so the stage's input moved by only 0.29 of the ramp with the sampling cap, and by 0.5 of its plate with the coupling cap switched onto the ramp instead. On the rising ramp at code 2048 and slow (quick decks) the first stage's output fell from 0.7 to 0.3 V while the ramp rose by 107 mV (in 1.05 ns) with the sampling cap and by 69 mV (0.59 ns) with the coupling cap switched onto the ramp, against 40 mV (0.40 ns) for the threshold inverter's output on the ramp itself. The stage's gain at its switching level does not make up for the divider, and at slow its output integrates at only 0.5 to 0.6 V/ns once its input has passed the switching level. It lagged the ramp's crossing of the level by 0.40 ns at codes 1024 to 4095 (quick deck of the row with 12 um switches onto the ramp, first stage output against its idle level). At code 0 that output had not reached the rail when the cells had joined, so it lagged by only 0.23 to 0.27 ns, code 0 came out 0.13 to 0.17 ns early and the first quarter's step long. A start at code 0 below the stage's transition, as with the threshold inverter, gives the delay back, and no auto-zeroed row shortened the delay at code 0 without a larger error in the first quarter's step on at least one edge. Without the sampling cap, the 4 um nmos that moves the coupling cap onto the ramp has about 4 kohm at 0.45 V at slow (operating point), which adds its own lag. The stage's lag raises the ramp's end voltage, which the cells hold for the next code and which sets the step, so the falling edge's step rose to 1.017 ps while the rising step, which the row takes, stayed at 0.974 ps. The bench also showed a larger DNL with the stage (0.57 to 0.94 LSB), which was not traced.

The falling path did gain from the latch. With qb pulled up straight from the nand, the falling edge came within 0.04 to 0.16 ns of the rising one, against 0.22 ns, in every row but the first with the coupling cap switched onto the ramp, whose falling switch closed while its ramp was still held at ground. At tt the bench's power rose from 0.842 to 0.888 mW with the 50 fF caps, since the level inverter and the two first stages draw their current at the switching level. The crossing kicks the ramp through the first stage's gate-drain capacitance after the decision only, a few tenths of a millivolt for about 2 fC of drain charge (estimated from the sizes, not simulated). None of these circuits was kept.

As the closest variant with more gain at the crossing, the last two rows put cascodes on the threshold inverters of the circuit of commit 826e680. At slow the cascodes widened the transition instead (at vdd_clk's 1.01 V they can stay saturated over only part of the output's swing, judged from the levels and not probed), from 40 to 48 and 52 mV of ramp for the output's fall from 0.7 to 0.3 V (0.40 against 0.44 and 0.48 ns), and moved the threshold up by about 30 mV. They were not kept either.

## Latch without a fight

The falling edge's extra 0.2 ns comes from the nor latch, where q must fall before qb can rise through the two-high pmos stack, and where each 2 um pull-down fights a 10 um pmos stack until its own input has turned that stack off. The last rows of the table keep the threshold inverters and replace the nor latch. set pulls qb down through a 4 um nmos and a second inverter after reset drives an 8 um pmos that pulls qb up. The two are active only while their own ramp lies above the threshold, from its crossing until its reset, and the two never overlap, so a weak keeper holds qb between them. The latch kept the device count (194 MOSFETs in the dtc, 198 with the delayed steering below) and took the falling edge to within 0.05 to 0.10 ns of the rising one. The faster latch stops the current earlier, so the ramp's end voltage, and with it the step, fell by 3.4 % and the full scale at fast to 2.55 ns. Driving the steering two gates after qb restored the end voltage and raised the start at code 0 towards the threshold, which gave 1.38 ns at slow but a short first quarter on the falling edge. With the larger fixed load the slow corner came back to 0.40 %, but at fast the rising edge's step rose by 0.7 % from the first quarter to the last and DNL reached 0.53 LSB, against 0.4 % and 0.47 LSB at commit 826e680, and the cause was not traced. A pull-up straight from reset_b, which conducts well before reset_b reaches half the supply, shortened the falling edge's first quarter further. The circuit in the product therefore keeps the nor latch.

## Join before the edge

In these circuits the ramp's cells join and its start settles while the ramp is idle, so that only the current switch acts at the input edge. Each switch's gate is a nand of the input (or its complement) and the latch output, so the current reaches a ramp only from its edge to its crossing, and a 16 um dump of the same cascode form takes it while both switches are off. The dump's gate is a nand of the two switch gates, so it turns off just after a switch turns on. The join line of each bank, which drives the cells' pull-ups and the upper device of the reset stack, is a nor of the buffered input and either the latch output (the first three rows) or a copy of late_b delayed by two inverters of 1 um length (the next four). The two switches that followed the latch (xm37 and xm38) are gone. The dtc grows from 196 to 211 and 219 MOSFETs, which puts the deck at 957 and 973. All runs are quick deck B on the schematic, for uncommitted copies of commit b6089f7 with only these changes.

The circuit works as intended. At slow the ramp sits at its start from well before the edge, the dump holds src at 0.755 V against 0.705 V while the current is on a ramp (vdd_clk 1.014 V), so the source keeps 0.26 V across it and stays saturated, and the start at code 0 lies 24 mV below the replica level with the smallest fixed load, where set_b rests at 0.79 V and set stays low until the edge. The delay at code 0 does not come down to the row, for three reasons.

The stages after the ramp are the larger part of the delay. With the fixed load at 2.9 x 230 um the switch gate falls and the ramp leaves its start of 0.357 V about 0.2 ns after the input edge, with a kick of about 9 mV from src. It passes the replica level of 0.422 V at 0.80 ns, set_b reaches half the supply at about 0.95 ns and the output at 1.47 ns. Even a start at the level itself would therefore leave about 0.87 ns at slow. At the same fixed load the ramp runs about 12 mV below that of the unchanged circuit from 0.5 ns on, so the delay rises by 0.15 ns, and the fixed load has to shrink to 2.9 x 120 um (start 0.399 V) for 0.94 ns. At 2.9 x 100 um the falling edge reaches 0.79 ns with its lowest steps intact, but the rising edge, at 0.91 ns, no longer separates codes 0 to 4.

The reset has too little time. With the join line taken from the other ramp's crossing, the reset runs only from the latches shutting, about 0.6 ns after the opposite input edge at slow, to that crossing. The two-high 40 um reset took the ramp of code 1023 at 2.9 x 120 um from 0.44 V to 38 mV in 0.4 ns and to 1.6 mV in 0.9 ns, where a step is 0.09 mV of start. A short code on the other bank therefore leaves charge on this ramp and moves its next code, by 27 ps at 2.9 x 150 um and 53 ps at 2.9 x 120 um. With the fixed delay in its place, the join line stays high until 2.34 ns after the opposite edge at slow, repeated codes agree within 4 ps, and the start, still 1.5 mV short 0.4 ns after the join, settles within a step only about 1 ns after it. The reset and the join then take about 3.3 ns from the opposite edge at slow, longer than the shortest hold of the reference at 45 % duty (2.88 ns).

The carries and the quarter steps move. With the 16 um dump the carries 1023 to 1024 and 2175 to 2176 are 1.7 to 2.0 ps against a mean step of 0.95 to 0.97 ps, about 0.9 LSB of DNL, and the mean step at slow rose from 0.922 to 0.95 to 0.97 ps. The same dump with the join left at the edge gave carries of 1.4 to 1.6 ps, and a 32 um dump, whose source voltage matches the switches', brought them back to 0.5 to 0.7 ps with the join at the edge and to 0.9 to 1.25 ps with it before the edge. The dump's width also reverses the trend of the quarter steps with the join at the edge (0.970 rising to 0.978 ps with 16 um, 0.983 falling to 0.973 ps with 32 um), which points at the step of src, and with it of the filtered bias, when the current moves between the dump and a ramp. With the join before the edge the last quarter comes out 1 to 4 % below the mean step at every fixed load and either dump (0.9763, 0.9692, 0.9579 and 0.9308 ps for the rising edge at 2.9 x 150 um with the 32 um dump), because the starts lie closer together there (0.0885 mV a code from 3072 to 4095 against 0.0921 mV from 0 to 1024). Closing the pull-ups after the reset opens made it worse, and its cause was not found.

The floating start also moves. It rose 0.07 to 0.10 mV in 1.5 ns at code 0 at slow and 125 C, where the off switch leaks from src, and fell 0.08 mV in 1.5 ns at code 0 and not at all at code 4095 with fast models at 125 C. That is nearly a step in 1.5 ns, so a code's delay follows the other bank's code through the length of the idle time. The unchanged circuit's held cells move too (a quick deck B with fast models at 125 C): a unary cell rose 0.064 mV and the 32-step cell 0.165 mV in 1.5 ns at code 0, which moves its start at code 0 by about half a step in 1.5 ns. None of these circuits was kept.

## What is left

The circuit of commit 4e78de5 meets the step, full scale, DNL and step bow at the three corners in the dtc bench (schematic). Its offsets, steps and full scales, rising / falling, are below.

| Corner | Delay at code 0 | Step | Full scale | step_bow_pct | DNL |
|---|---|---|---|---|---|
| slow | 1.318 / 1.306 ns | 0.9125 / 0.9176 ps | 3.734 / 3.761 ns | 0.26 % | 0.33 LSB |
| tt | 1.066 / 1.063 ns | 0.7586 / 0.7622 ps | 3.110 / 3.124 ns | 0.16 % | 0.39 LSB |
| fast | 0.850 / 0.852 ns | 0.6197 / 0.6213 ps | 2.540 / 2.545 ns | 0.21 % | 0.45 LSB |

The delay at code 0 misses the row of 0.75 ns at slow. At slow the input inverter and the join take about 0.4 ns, the start at code 0 must stay some tens of millivolts below the threshold at 0.1 V/ns, and the threshold inverter, the set inverter, the latch and the output take the rest, so the row needs a start that settles sooner as well as a detector that is both faster and insensitive to where the ramp starts. The auto-zeroed stage and the differential pairs were slower than an inverter on the ramp at slow, and joining the cells before the edge left about 0.87 ns with the start at the replica level, so none of the three reached the row. The full scale at fast keeps 40 ps above its row.

The bank stays out of the product because of that delay. At slow and 45 % duty the B rise ramp must cross before ref_buf falls, 2.88 ns after its rising edge less the reset, and it crosses 1.6 ns after the A rise, whose code cannot go below 0. An offset of 1.32 ns at the dtc's input, with the reference buffer's delay before it, leaves the DPA no mean code at slow.
