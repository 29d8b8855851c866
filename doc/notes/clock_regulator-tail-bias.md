# clock_regulator tail bias

The tail current of the error amplifier was first mirrored straight from a diode fed by a resistor to ground. The diode current followed the supply, so the tail current carried the ripple as a common-mode signal that the mirror load passed to the gate driver. The tail gate now reaches the bias diode through 400 kohm and is held to vdd by 20 pF, so that the source-gate voltage of the tail device stays constant above a few tens of kilohertz.
