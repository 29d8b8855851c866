# clock_regulator at light load

With no external load at the slow corner the output rose to 1.12 V, close to vdd. The subthreshold current of the gate driver at 125 C held the mirror diode, and so the pass device, partly on, and the amplifier output had reached the bottom of its range. A 5 kohm resistor from vdd to the pass gate now takes that current. The output at no load is about 35 mV above its value at 8 mA at the slow corner, which is the load regulation of the finite loop gain.
