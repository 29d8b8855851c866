# Varactor tuning curve

With the varactor channel held at 0.19 V and a 0.5 um device, the gain over the window ranged from 0.20 to 1.73 times its mid-window value, because the capacitance step was narrow and sat near the top of the window. Holding the channel at ground removes a supply path, so the channel bias was dropped. A minimum-length device then centres the step near 0.5 V, since the kit's threshold is highest at minimum length.

The upper end of the window still flattens. The swing on the channel spreads the capacitance step, so the shape follows the tank amplitude: the lowest gain ratio was 0.41 at 0.74 V differential peak and 0.54 at 0.83 V. A larger varactor (152 um with 1.6 pF coupling) gave 87 MHz of fine range but needed 6.4 mW to hold the swing, over the 6 mW budget. The block keeps a 100 um varactor with 1.2 pF coupling. The bench gives 74 MHz of fine range at tt (2.3 band steps) with a lowest gain ratio of 0.51, 85 MHz and 0.37 at slow, and 59 MHz and 0.80 at fast, where the larger swing straightens the curve.
