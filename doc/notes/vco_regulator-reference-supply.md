# vco_regulator reference supply

With the reference core on vdd the reference moved 1.8 mV when vdd fell by 20 mV at the typical corner, and the rail's DC rejection was 15.8 dB. The wide core device's drain follows vdd, and its threshold shift through drain-induced barrier lowering is a large part of the 70 mV that sets the core current, which moved by about 40 %/V. A cascode on that drain brought the move to 1.1 mV. The oscillator takes its varactor bias from the reference, so the reference must reject the supply as well as the rail does.

The core, the reference branch and the amplifier's bias now run from vdd_vco. The reference moves by 0.06 mV for the same 20 mV of vdd, and the DC rejection of the rail is 35 dB at slow. The rail then has a second state with the rail and the core off, which the start-up circuit removes (see vco_regulator start-up).
