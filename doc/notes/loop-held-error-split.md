# Loop settling run: the held error split between pump charge and input-path skew

The settling run ends with a held PFD error, fb ahead of ref_x4, that sets most of the lock row.
The run probes the pump's idle node, source_up, sink and the main and idle gates of both steering
pairs (upb and up, dn and dnb). From these, each cycle of the last 64 gives the time from fb to the
main up switch's gate (upb falling through half of vdd_clk) and from ref_x4 to the main down
switch's gate (dn rising), the two gates' pulse widths, and the filter's charge from the voltages
on its three capacitors.

The held error e is the offset at which the main switches start, less the input-path skew, the
extra delay of the fb path over the ref_x4 path. The start offset is what the pump needs for zero
net charge, so it is the pump's part. The filter still takes a little charge each cycle in the
window, and that part is taken out below as the share not yet settled, at the gain of a line
through the filter's charge a cycle against the PFD error after the step (196 uA at tt, 305 uA
at slow).

| Figure, last 64 cycles | tt | slow |
|---|---|---|
| mean PFD error | -11.7 ps | -54.8 ps |
| fb to upb, ref_x4 to dn | 404.9 / 394.5 ps | 589.1 / 559.4 ps |
| input-path skew | -10.4 ps | -29.7 ps |
| main up and down gate widths | 461.3 / 448.4 ps | 511.7 / 490.7 ps |
| net filter charge a cycle, and as time | -0.56 fC, 2.8 ps | -0.24 fC, 0.8 ps |
| pump charge, settled | -4.1 ps | -25.9 ps |
| idle node less vtune, largest | 0.71 mV | 1.33 mV |

These come from the loop bench at 45 % duty with the pump whose idle node is held at vtune
(`signoff sim`, schematic, folders build/signoff/loop_tt_3 and loop_slow_3 of the branch, the
runs that start from the zero-charge offset). The settled sums, -14.5 and -55.6 ps, agree with the
offsets at which the runs with vtune held give no charge (-13.9 and -56.0 ps).

The gates' crossings of half of vdd_clk are not the switches' own thresholds, so a few
picoseconds can move between the two parts. A second split does without them. With like 40 ps
edges on both inputs the pump bench finds zero charge at +4.2 ps at tt and -7.2 ps at slow, and
with the settling run's own edges on both inputs the runs with vtune held find it at -13.9 and
-56.0 ps. The edges alone thus move the offset by 18 ps at tt and 49 ps at slow. The fb edge is the
cause, 104 ps against ref_x4's 73 ps at tt and 192 ps against 101 ps at slow (see the note on fb
edges from the div5 retimer).

With the old pump, whose idle current went into the replica node, the same run at typical held
-17.0 ps. There the replica node sat 24.5 mV above vtune when the switches steered and swung from
0.58 to 0.87 V each cycle, and the pump's part was -2.7 ps against -16.2 ps at its gates (up and
dn, one stage apart in that pfd, so the split is rougher). Holding the idle node brought it within
0.7 mV of vtune at tt and 1.3 mV at slow, against 26.7 and 48.3 mV for the replica node before.
