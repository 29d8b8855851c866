# Loop settling run: the DPA drives the ref_x4 periods apart

In the settling run at typical, started from the codes that the dpa RTL converged on the fitted
quadrupler model, the four ref_x4 periods stayed within 25 ps of each other for about 260 ns and
then spread to between 1.02 and 1.99 ns by 520 ns. The PFD error followed, so the run ended with
400 ps of phase error and 453 ppm of frequency error at 45 % duty, and 691 ps and 6554 ppm at
55 %. The detector code was preset to 1600 rather than to a reading of the four periods, so every
decision may have gone one way and raised the DPA's gear; the period detector then saw ref_x4
edges whose spacing it had never been benched with. The cause is not confirmed and no fix is in
place. The loop had also not settled from its start by then, because the first fb edge was
placed 550 ps from its ref_x4 edge. Both stand in signoff/pending under the lock rows.
