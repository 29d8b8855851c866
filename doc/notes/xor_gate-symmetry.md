# xor_gate input symmetry

The first xor_gate was a complementary 14-transistor gate, with input inverters, an XNOR
complex gate and an output inverter. Its delay from input a differed from its delay from input b
by 5 to 29 ps, depending on the edge, because every series stack places one input at the rail end
and the other at the output end, and the stack's internal node is charged differently in the two
cases. Reordering the pull-up stacks and using the AOI form moved the skew between edges but never
brought it under 10 ps. A fully mirrored complementary gate needs 16 transistors, over the block's
budget of 14.

The gate now uses a pass network of six devices in which every device has a twin with a and b
exchanged, followed by a two-inverter buffer. Each input state has one strong device driving the
pass node and the others agree with it, so the node swings fully. With the inputs exchanged the
circuit maps onto itself, so the delay from a and from b is identical by construction. The
mirrored-stimulus run at typical gives 0.00 ps skew on all eight input transitions and 157 to
220 ps of delay into 15 fF.
