# Loop settling run: phase integrator stalled Newton's method

The first settling run with transistor blocks took 23 Newton iterations a time point, against
about 3 for the same blocks alone, so 0.8 us would have needed several hours. The behavioural
oscillator integrated its phase as a current of about 6e8 A into a 1 F capacitor returned through
the supply ground, and that current swamped the microamp currents that the same node had to
balance. The integrator now runs at 1 fF with a current scaled to match and returns to node 0.
The same 5 ns then took 4.3 iterations a time point.
