# Replica amplifier stability

With 25 uA tails, a 4 pF compensation capacitor and a 1 pF capacitor on the replica node, the replica loop had two poles within a decade and rang at about 25 MHz, with 6 uA of pump current after a 10 mV step of vtune. The same ringing amplified 20 MHz supply ripple to 3.5 % of I_cp at the slow corner. The tails are now about 3 uA, the compensation is 10 pF to vdd behind a 1.2 kohm resistor whose zero sits near the replica pole, and the replica node carries no added capacitance. A 10 mV step of vtune now settles within 10 ns without ringing at typical.
