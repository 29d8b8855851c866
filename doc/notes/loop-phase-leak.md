# Loop settling run: the phase integrator leaked through the node shunt

With the pump working and the DPA preset at its converged state, the settling run at typical still
ended 51 and 58 ps off, with the error almost constant over the last 64 cycles and vctrl 29 mV
below the voltage that gives 6.25 GHz, while the phase record read only 26 ppm of frequency error.
The behavioural oscillator integrates its phase in cycles as 1 V a cycle on a 1 fF capacitor, and
the deck's option rshunt=1e12, which the regulator's filter nodes need for the operating point,
loads that node too. The leak is t / RC of the frequency, 800 ppm after 0.8 us with RC of 1 ms, so
the loop saw a steady frequency ramp and held a phase error to track it. The integrator now runs
on 1 pF with a current scaled to match, which leaves under 1 ppm. The same start then gave 24.9
and 25.3 ps and 23 ppm.

Restoring trtol 7 in the settling run, as the ten-cycle run does, stopped it at 133 ns with
"timestep too small" on a branch of the logic's output bridge, so the settling run keeps the
trtol of 1 that XSPICE sets.
