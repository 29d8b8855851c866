# div2_cml headroom with a tail source

The first div2_cml stacked a tail mirror, the clock pair and the data pair on vdd. At the slow corner (1.14 V, 125 °C) the data pair's common source sat within 0.1 V of the tail node, so the clock pair ran in triode and steered only part of the current, and the latches lost their regeneration (0.05 V differential swing at 6.25 GHz). The tail device was removed. The clock pair now is the mirror itself, with its gates AC-coupled from the input and biased from a diode fed by an rppd resistor, which frees about 0.25 V for the data and cross pairs.
