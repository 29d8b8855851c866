# dtc step and local step error at the crossings

The ramp current is the replica threshold over an rppd resistor, and the ramp must charge a
cap_cmim bank to the same threshold, so the step follows the product of the two passives and the
resistor's temperature coefficient. In the crossings run the mean step is 1.042 ps at ss, 1.14 V
and -40 C with wcs passives, against 0.96 ps at the CI slow corner (125 C), and 0.617 ps at ff,
1.14 V and 125 C with bcs passives, where the full scale is 2.545 ns. The two ends are 1.69 times
apart, while the step's limit (1.0 ps) and the full scale's (2.5 ns over 4095 steps, about
0.61 ps) leave about 1.65 times, so no scaling of the resistor or the bank meets both rows at both
crossings. Holding the step needs a ramp current that tracks the capacitance and not the
resistor, which is a change to dtc_bias and was not made.

The largest local step error is 0.547 LSB at slow and cold and 0.528 LSB at ss with bcs passives,
against 0.5 LSB. At slow and cold every carry into a unary cell measured 1.16 to 1.61 ps against a
mean step of 1.04 ps, the largest at codes 1024 and 1280, while the binary carries
measured 0.76 to 1.35 ps. Both rows are listed as unmet at these crossings.
