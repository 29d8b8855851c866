# Static phase error against its estimate

The plan (eskquad architecture, Budgets) estimates the static phase error as (delta I / I_cp) x t_reset plus the PFD path skew. The pfd_cp bench closes the loop around the PFD, pump and filter with a phase integrator standing in for the oscillator and divider, using the Kvco measured on the transistor oscillator, and reads the mean input time offset over the last 32 cycles.

| Corner | Mismatch near lock | Reset pulse | (delta I / I) x t_reset | Input slew mismatch | Measured error |
|---|---|---|---|---|---|
| tt | 0.07 % | 211 ps | 0.15 ps | 1.2 ps | 3.0 ps |
| slow | 0.06 % | 277 ps | 0.15 ps | 1.3 ps | 4.0 ps |
| fast | 0.12 % | 158 ps | 0.19 ps | 0.1 ps | 0.4 ps |

The mismatch term is small because the replica loop holds the pump within 0.1 % near 0.6 V. The two input buffers are identical and the bench feeds both inputs with the same edge shape, so the path skew is set by their loading, which the slew mismatch bounds at about 1 ps. The rest of the measured error comes from switching charge that the estimate leaves out (gate feedthrough, channel charge and the short steering gaps at each edge). With vtune held at 0.6 V and no input skew, an open-loop test put that charge at about 1.5 ps of equivalent offset at typical, and it grows toward the ends of the tuning window (about 5 ps at 0.35 V and 7.5 ps at 0.85 V in an earlier sizing). Every corner stays within the 20 ps limit of the specification.
