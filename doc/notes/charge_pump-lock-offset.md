# Charge pump: more charge in the loop decks than I_cp times the error

In the ten-cycle run of the whole transistor deck at typical, the filter takes 1.76 times the charge
that 200 uA times the summed PFD error calls for, and the charge per cycle rises over the window
from about 1 to about 2.5 times that figure. A fit gives about 225 uA times the error plus 3.1 fC a
cycle, which alone would hold about 15 ps of phase error. The settling run shows the same. After
release with the PFD error near zero, vctrl rises by 10 mV in 50 ns, and the run ends with a mean
PFD error of about 21 ps that is still falling slowly. The pfd_cp bench measures 3 ps of static
phase error in its own closed loop.

The cause is not established. The replica amplifier compares the replica node with vtune, which
carries the pulses' IR steps, and its trim settles over hundreds of nanoseconds, so the first
microsecond after a release may not show the pump's steady state. The loop decks now probe the
pump's trim and replica nodes to find it. The lock rows at typical are met with this offset, with
about 5 ps to spare.
