# Charge pump steering order

The first pump steered each source into the replica node through switches driven by the PFD's complementary outputs, and the PFD made upb one inverter after up. The up source drain then floated toward vdd while both up switches were off at the start of every pulse, and that charge reached vtune when the main switch closed. The open-loop bench (vtune held at 0.6 V, zero input skew) measured a net 24 fC per reference cycle, equivalent to about 125 ps of phase error. The PFD now drives each main switch gate (upb, dn) one stage ahead of its idle-path gate (up, dnb), so any gap in the steering charges the replica node instead of vtune. The upb driver is sized so that the effective low time of upb at the PMOS threshold matches the high time of dn at the NMOS threshold, which brought the same test to 0.5 fC per cycle at typical.

That order still left a gap at the end of every pulse. The idle current now has a node of its own
and both steering edges make before they break, as the note Make-before-break steering in the pfd
describes.
