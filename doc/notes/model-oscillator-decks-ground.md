# Model bench: oscillator and divider decks with the oscillator's regulator

With the oscillator and its regulator in the decks, three decks of the model bench stopped that
had run with the oscillator on vdd.

| Deck | Corner | Failure | Fix |
|---|---|---|---|
| oscillator fit, band 0 | tt and slow | with a 1e12 ohm shunt on every node the run crawled and did not finish 6 ns in minutes | 1e9 ohm shunt, 6.8 s at tt |
| pushing quiet run, impulse sensitivity | fast, tt | "Timestep too small ... trouble with node vss#branch" on the first time step after source stepping | vss is ngspice's ground itself in the oscillator's transients, without the 0 V source |
| divider edges with vdd_clk raised 10 mV | slow | operating point unsolved after gmin and source stepping, with the 1e12 ohm shunt of the divider lines | 1e9 ohm shunt, 22 s |

Each fix was checked by rerunning the failing deck by hand with only that change. The last one
stopped the model bench at slow in the whole run of commit 75b571f. With it (commit 7055461),
`signoff sim` of the model bench at slow ran to its end at both duties. The shunts' time constants
are tens of milliseconds on the decks' largest capacitors, so they move no figure of a run of a few
hundred nanoseconds.
