# Bias reference start-up

The reference with the amplifier that holds its mirror drains equal came up correctly in every operating-point analysis, but not on a supply ramp. A transient that raised vdd from 0 to 1.2 V in 20 ns left the reference at 16 uA of supply current and the tank without oscillation at every corner. The amplifier's tail is biased from the reference diode, so from the zero-current state the 0.5 uA leak of the long start-up device could not turn the amplifier on, and its compensation capacitor held the source gates at vdd. A three-device start-up now pulls the source gates low until the reference diode conducts and then turns itself off. On the same ramp the reference settles within about 150 ns at tt and fast and 300 ns at slow, and the tank starts from a small kick after that.
