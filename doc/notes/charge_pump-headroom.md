# Replica amplifier output range

At the slow corner (1.14 V, 125 °C) with vtune at 0.85 V the up/down mismatch was first 8.5 %, and once that was mended the fast corner (1.26 V, -40 °C) showed 3.2 % at vtune 0.35 V. Each input pair of the replica amplifier drives the up gate (trim) from its own drain, so the NMOS pair cannot pull trim below its tail node (vtune less its gate-source voltage) and the PMOS pair cannot raise it above its tail node (vtune plus its source-gate voltage). At slow the up source needs a low gate and at fast a high one, and with wide input pairs in weak inversion both needs fell outside that range.

The input pairs are now 1 um by 2 um, and the PMOS pair's body is tied to vdd, so both pairs run with a larger gate-source voltage and the range widens. The up source width was then chosen between the two limits (84 um main, 21 um replica). The operating-point check gives 0.65 % at slow and vtune 0.85 V and 0.68 % at fast and vtune 0.35 V.
