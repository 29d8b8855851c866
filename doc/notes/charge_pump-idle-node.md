# Charge pump idle node

The pump steers each source's current into the node idle whenever its main switch is off. Two
follower transconductors in parallel hold idle at vtune, an NMOS one with a 250 uA tail and a
small PMOS one with a 125 uA tail, with 2 pF on the node. A slow amplifier built like the replica
amplifier trims the node's DC level by adding up to 50 uA. The figures below come from
operating-point, ripple and loop decks made from the pfd_cp bench's own decks (schematic), with
the vtune source held at 0.35, 0.6 and 0.85 V unless a loop is named.

## Follower gain

The first buffer had an NMOS and a PMOS follower with 125 uA tails and current-mirror loads.
Their gain of about 30 left idle 8.3, -1.7 and -8.7 mV from vtune at 0.35, 0.6 and 0.85 V at tt,
and -13.7 mV at slow and 0.85 V, against the 3 mV that the idle node may be from vtune when the
switches steer. Longer input pairs and loads (0.5 to 2 um) did not help. At slow the longer PMOS
loads took a larger source-gate voltage and left the NMOS pair's drain 60 mV above its source at
vtune 0.85 V, so the offset there grew to -42 mV.

A slow trim loop now sets the node's DC level. Its first form had an NMOS and a PMOS pair, as the
replica amplifier has, and left idle 5 mV above vtune at 0.6 V, because the PMOS pair's NMOS
loads sat 0.27 V and 0.64 V from ground. With the NMOS pair alone, and its PMOS loads at the
current density of the PMOS that the loop drives, both load drains sit at one level and idle is
within 2.8 mV of vtune at every corner and at the three vtune points (worst -2.8 mV at slow and
0.85 V).

## Acquisition and a held error

A deck made from the pfd_cp bench's long-pulse deck at tt gave the PFD 1.5 ns pulses for ten
cycles and then a steady 37 ps input offset. During the long pulses idle was 6 to 13 mV from
vtune at the steering edges, and within 2.4 mV at the first edge of the cycle after they ended.
With the 37 ps offset it sits 0.6 mV below vtune when each pulse starts and 5.4 mV above it when
the later of up and dn rises, because between the two rising edges, about 150 ps apart at the
switch gates, the node carries the whole current of one source.

## Supply ripple

With the first PMOS follower (96 um by 0.5 um pair) the pump's current moved 0.18 % of I_cp for
10 mV of ripple at 20 MHz at tt (0.10 % before the idle node) and 0.24 % at slow (0.19 %
before), with up and down both on. An AC run at slow put 19 % of the vdd ripple on the PMOS
pair's tail node, which reached vtune through the pair's gate capacitance. Tying the pair's body
to its tail instead of vdd brought tt to 0.13 %. The tail still had only 0.13 V across it at slow
and vtune 0.6 V, so it sat in triode and followed vdd, and a wide tail with a bias of its own
only brought slow to 0.23 %.

An NMOS follower alone, with a 40 um by 0.3 um pair to keep its gate-drain capacitance to the
rippling mirror node small, gave 0.18 % at slow, but with idle held 150 mV from vtune it sourced
only 84 to 106 uA at vtune 0.35 V, where its tail leaves saturation. A PMOS follower beside it
with a 12 um by 0.3 um pair raised that current to 167 to 211 uA and kept slow at 0.19 %, but
moved tt to 0.104 %. Its pair is now 6 um by 0.13 um, whose lower threshold leaves its tail more
room. The pfd_cp bench now reads 0.096 % at tt, 0.18 % at slow and 0.067 % at fast, against
0.100, 0.19 and 0.064 % before the idle node, so only fast, which is far inside the 0.1 % line,
is a little higher.

With idle held 150 mV from vtune the buffer then sources 175 to 219 uA and sinks 242 to 335 uA
at 0.35 V, sources 265 to 344 uA and sinks 251 to 379 uA at 0.6 V, and sources 219 to 314 uA and
sinks 239 to 301 uA at 0.85 V (slow to fast). The trim loop is left out of these figures.
