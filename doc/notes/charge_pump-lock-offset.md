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

The probes of the settling run at typical and 45 % duty (the last whole run, schematic) show
what the pump does around each pulse. Over the last 64 cycles the replica node sits 19 mV above
vtune between pulses and swings from 0.60 to 0.86 V during each pulse, so its mean over a cycle
is 3.2 mV above vtune, which is what the replica amplifier can see through its 10 pF pole. The
up sources' gate (trim) moves by 28 mV peak to peak within every cycle, most of it in the 200 ps
after the reset pulse ends, against about 2.4 mV of slow drift from 300 to 750 ns. At about
2.5 mS for the 84 um up source, 28 mV is of the order of 30 uA, so the up current differs from the
down current by more than 10 % during part of every cycle. The gate's only path to its 10 pF
pole is 1.2 kohm, so the gate-drain capacitance of the up sources couples the source_up swing at
each steering edge straight into trim, and the kick depends on where the replica node sits when
the switches steer, which follows the PFD error. That matches a charge that grows with the error
and a fixed part each cycle. The run probes neither source_up nor the pulse edges, so the
coupling path is inferred, not measured. The pfd_cp bench drives the pump from the same PFD and
would show the same kick, unless its replica node sits nearer vtune between pulses. A follow-up
probe of source_up, sink, up and dn in one settling run, and a bypass capacitor from trim to vdd
of a few hundred femtofarads beside the 1.2 kohm, are the next steps. They were not run.

A 2 pF cap_cmim from trim to vdd, beside the 1.2 kohm, was tried as the first attempt on this
offset. In the pfd_cp bench (schematic) it made the pump's own closed loop worse: the static
phase error went from 4.24 to 6.30 ps at typical and from 0.02 to 3.57 ps at slow, and the
supply ripple mismatch from 0.10 to 0.14 % at typical and from 0.19 to 0.26 % at slow, while
the mismatch at the three vtune points did not move. The settling run at slow with the capacitor
did not finish (it stopped on a time step, see the note on the settling run's trtol), so its
effect on the loop decks' held offset was not measured. The capacitor was not kept, and the
kick on trim is not shown to be the cause.

The pump now steers its idle current into a node of its own held at vtune, and both steering
edges make before they break (see the notes Charge pump idle node and Make-before-break steering
in the pfd). This removes the two paths named above in the pfd_cp bench's loop deck at tt
(schematic, 300 ns, probes added for the run). With the idle node and the old drive, source_up
rose to 503 mV above vtune in the gap at each pulse's end, the replica node swung from 11 mV below
to 119 mV above vtune, and trim moved 26 mV peak to peak. With make-before-break steering
source_up stays 151 to 253 mV above vtune, the replica node 3 to 14 mV above it, and trim moves
8 mV peak to peak, while idle stays within 1.9 mV of vtune. The held offset of the loop decks has
not been measured with this pump, so how much of it these paths carried is still open.
