# Ten-cycle run: almost no correction from the pump

In the ten reference cycles of the whole transistor deck at typical, every fb cycle held ten
oscillator cycles and the fb and ref_x4 edge counts agreed, but the filter gained only 0.3 to
0.4 % of the charge that the pump should have delivered for the measured mean PFD error of 23 ps
(45 % duty) and 16 ps (55 % duty). The PFD's missing-edge guard latches until guard_clear is
pulsed. The bench tied guard_clear low and armed the guard at 20 ns, and the trip latch came up
set from the operating point, with the timer node high as well, so the pump was off for the whole
run.

The bench now sets the trip latch by .ic on guard_tripped and its complement, arms the guard
from the start as in lock, and keeps the pump off until both fb and ref_x4 run. A 0.3 ns
guard_clear pulse from a PWL source through 1 kohm, as the sequencer drives it at loop release,
ends 0.5 ns before one chosen ref_x4 edge, in the idle part of the PFD cycle. Start-up therefore
leaves no charge on the filter and the fb edges do not depend on ref until then. The run fails
if the latch falls before the clear pulse, and prints guard_tripped after it. vtune is read on
all three filter nodes 0.1 ns before the release edge and before the fortieth ref_x4 edge after
it, so a reversed pump gives a negative ratio.

In the bench at typical (`signoff sim` of the schematic, one run a duty) the latch held from the
start to the clear pulse and stayed clear afterwards, every fb cycle held ten oscillator cycles,
and the ratio was 1.76 at 45 % duty and 1.77 at 55 %, for mean PFD errors of 24.8 and 24.5 ps
and a first error after release of 22.0 and 21.8 ps.

The ratio is not flat over the window. Cycle by cycle, the filter charge over 200 uA times the
PFD error rises from about 1 over the first two reference cycles to about 2.5 over the last
two, while the error falls from about 27 ps to 16 ps as the loop pulls fb in. A least-squares
fit of the charge of each PFD cycle against its error gives about 228 uA times the error plus 3.1 fC
a cycle at 55 % duty, and the offset alone would hold about 15 ps of static phase error, against
the 3 ps that the pfd_cp bench measures at typical. Over the window vtune falls 22 mV, 19 mV
of it across the filter's resistor. The cause is not established. The pump's output current and
the overlap of up and down in this deck are the next things to probe.
