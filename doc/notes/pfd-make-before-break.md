# Make-before-break steering in the pfd

Each pair of switch gates now comes from a pair of cross-coupled gates, a NOR pair for upb and up
and a NAND pair for dn and dnb. The gate that turns its switch off waits for the other gate to
turn its switch on, so neither source drain floats at either edge of a pulse. Before, the main
gate led the idle-path gate by one inverter, which made before it broke on the first edge and
broke before it made on the second. The figures below come from loop decks made from the pfd_cp
bench's loop deck at tt (schematic, 300 ns), and from the pfd_cp bench where named.

At tt the up sources' drain (source_up) rose to 503 mV above vtune in the gap at the end of each
pulse with the old drive, and now stays 151 to 253 mV above it, the lower end while both switches
conduct. In the bench's loop decks at slow and fast, run for 200 ns with probes, it stays 156 to
254 and 115 to 214 mV above vtune, and the down sources' drain (sink) 258 to 364 and 145 to
252 mV below it.

## Charge balance

The flops give both states at one polarity, while the up switch turns on with a low gate and the
down switch with a high one, so the dn gate is one stage behind upb, as it was before. With the
first sizing the up pulse started 34 ps ahead of dn and the loop held a static phase error of
-31 ps. A weaker upb pull-down made it worse (-69 ps at 1.2 um, -140 ps at 0.7 um), because it
also slowed up_set, and a stronger one did not move it. The pull-up that starts dn sets the
balance, at about 50 ps per micrometre: 3 um gave -31 ps, 1.2 um gave +32 ps, and 2 um gives
5.3 ps at tt, -8.8 ps at slow and 8.6 ps at fast in the pfd_cp bench. The magnitudes were 4.2,
0.0 and 1.0 ps with the old drive. The spread over the corners follows from the stage that dn has
more than upb, whose delay moves with the corner.

## Reset pulse

The bench reads the reset pulse as the overlap of up and dn. up now rises only after upb has
fallen and falls before upb rises, so the overlap fell from 205 to 114 ps at tt in the pfd_cp
bench. The ramp current was lowered from about 36 to 25 uA, which gives 216 ps at tt, 175 ps at
slow and 214 ps at fast.

## Replica node

The replica's down switches, gated by dn and dnb in parallel, still kicked the replica node by
up to 54 mV at each dn edge through their gate capacitance, and the replica node has no
capacitance of its own. The replica down switch now takes the high level of dn or dnb through a
crossed PMOS pair onto a held 200 fF node, and the replica node stays 3 to 14 mV above vtune
through the cycle at tt. The up sources' gate (trim) moves 8 mV peak to peak each cycle, against
26 mV with the idle node and the old drive.
