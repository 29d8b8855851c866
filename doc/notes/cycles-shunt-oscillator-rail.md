# Ten-cycle run: time step on the first reference edge

With the oscillator and its regulator on vdd_vco, the ten-cycle run's short deck at typical and
45 % duty stopped at 1.0 ns, the first reference edge, with "Timestep too small ... trouble with
node vss#branch" after 386 accepted points. The deck shunted every node with 1e12 ohm, as before
the oscillator had its own rail. The oscillator fit's decks had stopped the same way and were
mended with a 1e9 ohm shunt.

The short deck rerun by hand with `.option rshunt=1e9` and nothing else changed ran to its end in
6,878 accepted points (177 s). The ten-cycle and whole-deck settling runs now take 1e9 ohm. On the
loop filter's 65 pF the shunt's time constant is 65 ms, so it moves no figure of a 70 ns run.
