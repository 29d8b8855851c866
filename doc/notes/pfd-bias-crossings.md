# pfd reset pulse and guard time at the crossings

The reset ramp and the guard timer are charged by the pfd's weak-inversion beta multiplier,
whose current is the thermal voltage times ln 8 over an rppd resistor. At the CI corners slow
transistors come with 125 C and fast ones with -40 C, so the current's rise with temperature
offsets the process, and the pulse stays between 182 and 222 ps. At the crossings the two pull the
same way. In the pfd_cp bench at each crossing on commit f7e1b61, at ss, 1.14 V and -40 C with wcs
passives the pulse is 410.8 ps and the guard time 3.37 ns, against 250 ps and 2.4 ns. At ff, 1.14 V
and 125 C with bcs passives the pulse is 120.1 ps against 150 ps, and at ss, 1.14 V and 125 C with
bcs passives it is 141.7 ps. The pump's own multiplier moves the same way, from 114 uA at slow and
cold to 307 uA at fast and hot, against about 200 uA at typical.

The pulse spreads 3.4 times between the two crossings and the limits allow 1.67 times, so no
resizing of the present bias meets both. The ramps need a current whose ratio to the ramp
capacitance holds over temperature as well as over process. That was not made, and the four rows
are listed as unmet at these crossings.
