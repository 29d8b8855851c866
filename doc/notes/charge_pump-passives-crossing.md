# charge_pump mismatch with slow transistors and bcs passives

At ss, 1.14 V and 125 C with bcs passives the up and down currents differ by 1.65 % at vtune
0.85 V, against 1 % (0.28 % at 0.35 V, 0.05 % at 0.60 V). The lower rppd raises the pump current to
253 uA, which asks for a lower up-source gate at ss and 125 C, and the mismatch at the top of vtune
is the signature of the limit in the note on the replica amplifier's output range, where the NMOS
pair cannot pull trim below its tail. The trim voltage was not probed at this crossing. Widening
the up source would move the opposite limit, which binds at fast and vtune 0.35 V, where the
mismatch is already 0.79 % with wcs passives. The row is listed as unmet at this crossing.
