# clock_regulator error amplifier input

The first error amplifier used an NMOS pair at the full output level with resistor loads to vdd. At the slow corner the pair sat below its saturation voltage, and the supply ripple reached the gate driver through the output conductance of the pair, so the rejection at the ripple trough was 13 dB. The amplifier now uses a PMOS pair at about 0.35 V, fed from a divider of vdd_clk, with an NMOS mirror load whose halves are joined by a 10 kohm resistor in series with 5.4 pF. The capacitor of 40 pF across the upper divider resistor restores full feedback above 200 kHz.
