# vco_regulator start-up

With the reference core on its own rail the regulator can rest with the rail near zero and the core off, and the amplifier turns the pass device off whenever the reference lags the feedback node. Two first attempts hiccuped from 6 to beyond 60 us at typical and slow. A resistor pulling the amplifier output low did not help, because the amplifier's tail runs as soon as the core starts, before the reference has risen. A pull-down on the pass gate keyed on the reference level let go while the reference was still low, so the rail collapsed and the core stopped again.

The detector now compares a copy of the core current with a leak of under 1 uA. While the core is off, a node pulled up from vdd holds the pass gate low through a wide NMOS and lifts the reference through a second NMOS, so the amplifier sees the reference above its level when it takes over and the rail settles from above. The rail settles within 1 % of its level 3.9, 11.7 and 1.1 us after the end of a 10 us supply ramp at typical, slow and fast.
