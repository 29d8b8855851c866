# Noise budget: gates held at their crossings

The first cut of the noise budget took each static gate's output noise at the input level where its output crosses half of vdd_clk, and divided it by the slew of the output edge in the transient. For the reference buffer and the pfd input buffers this overstated the timing noise by more than an order of magnitude, because the frozen chain carries the product of both stages' gains (about 250 at the crossing) while the real output edge is limited by its own drive. The budget now refers each static gate's noise to its input through the low-frequency gain at the crossing and divides by the slew of the input edge. This holds where the input edge is slow against the gate, as for the 150 ps pad edge and the dtc ramp. The output's own roll-off still bounds the bandwidth. The dividers' CMOS stages showed the same fault at their self-biased point (div5's fb inverter alone gave 0.6 ps), so their noise is taken at the first CMOS node after each CML stage (div5's o2 and the output buffer's o1), and the stages behind it are left out.

The xor sweep found two solutions. Driven through 1 kohm, the xor's pass network pulls its own input toward the state of its output, and the next xor's input ties ref_x2 back in the same way, so a fresh operating point near the crossing came up on the other branch and the finer sweep never crossed. The sweep now drives the input through 50 ohm and represents the next xor's input by its capacitance.

In the bench that holds the dtc ramp, the latch came up with qb low whatever the node set, so the rising ramp's reset device sank 14 mA from the holding source. Holding the falling ramp at vdd_clk sets the latch through reset_b, and the sensed current is then the 0.51 mA of the ramp sources alone.
