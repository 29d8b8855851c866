# DPA: converged dither wider than one code at slow

The logic bench judged the period spread at the last instant of each run against twice the step
with its nonlinearity plus 0.5 ps. That instant is one state of the converged dither, while the
architecture judges the spread at the converged codes against that bound and the worst spread
over the converged dither against the specification's 4 ps. Four cases failed on the instant
alone at the old register defaults and three at the new ones, each with the mean periods inside
the bound (2.79 ps at the end against 2.67 ps with 0.98 ps of mean spread at typical, 44 % duty
and a 0.76 ns offset).

The bench now checks the spread of the mean periods over the last microsecond against the bound
and the worst spread over that microsecond against 4 ps. The converged state is wider than one
code. In the last microsecond at slow the edge codes move over three or four values (614 to 617
for A rise at a 0.36 ns offset and 44 % duty), and the worst spread reaches 6.39 ps at a 0.76 ns
offset and 44 % duty, 4.09 to 5.63 ps in eight more slow cases and 4.24 ps in one typical case.
A copy of the bench that also held each code at the floor or ceiling of its mean found 1.7 to
4.6 ps over all cases, so most of the excess comes from codes that stray a second step, and at
slow with a 0.76 ns offset and 55 % duty even one step of dither reaches 4.59 ps. These cases stay
in as listed misses until the gear shift keeps a converged code within one step of its mean.
