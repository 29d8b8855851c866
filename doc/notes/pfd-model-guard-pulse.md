# PFD model: the guard judged the wrong pulse

The logic bench's vtune rail case at the fast part held vtune at 0.35 V once the loop had locked,
and locked fell 0.09 us later, before any lock window had ended. The guard had tripped with a pfd
time error of 0.23 ns, far short of the 1.82 ns guard time. The model's guard started a watch for
each pump pulse in a process forked from an automatic task, and under Icarus that process read the
pulse number of the task's latest call, not its own. A watch thus judged whichever pulse was
running one guard time after its own pulse began, and tripped whenever an output had been high
alone for longer than the guard time less a whole number of pfd periods (0.22 ns at fast, 0.93 ns
at typical, 0.27 ns at slow). A frequency error that slips the phase by a few hundred picoseconds
therefore tripped the guard, so the case never reached the lock detector's rule.

Each pulse's number is now delivered by a delayed assignment one guard time after the pulse
starts, and the latch trips only if that same pulse is still high alone. A frequency error alone
can then trip the guard only where a pulse outlasts the guard time, which needs a pulse of nearly
a whole pfd period (1.6 ns) at the fast part's 1.45 ns and none at the other parts. In the rail
cases locked fell at the second window end after the hold, from the accumulated count error.

The fix moves one existing figure. In logic_typical_reference_lost the guard now trips a whole
guard time after the first fb edge that finds no reference edge, where it had tripped part of the
way into that pulse, so the pump's last pulse carries more charge. With the bench's guard times
brought to the pfd_cp bench's figures at the same time (1.79, 2.10 and 1.45 ns at typical, slow and
fast, against 2.53, 3.47 and 1.82 ns before), vtune is held within 5.59 mV from 100 ns after the
stop, against 2.91 mV before the fix, with a peak of 88.6 mV against 50.5 mV and holdover clk_out
at 781.138 MHz against 781.192 MHz. The case still passes its 10 mV check, and the whole bench again printed
failures 0, unknown_outputs 0 and listed_misses 13.
