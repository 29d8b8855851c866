# Oscillator frequency settling after start-up

The first bench runs read a frequency that was still falling by about 0.1 MHz per nanosecond 20 ns after start-up. The varactor channel is AC-coupled to the tank, and its level moved while the oscillation grew because the varactor's mean charge depends on the swing. With 20 kohm to a bias node that itself had a slow time constant, the level relaxed over about 10 ns. The channel is now returned straight to ground through 2.5 kohm, which settles it within about 2 ns. The bench starts the tank with a 0.2 pC kick and measures from 6 ns to 8.5 ns.
