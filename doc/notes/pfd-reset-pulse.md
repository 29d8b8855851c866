# Reset pulse over the corners

The reset pulse must stay between 150 and 250 ps at every corner. With the first sizing and an rppd and cap_cmim delay of about 70 ps the overlap of up and dn was 555 ps at typical, because the flop, the reset gate and the output gates alone took about 220 ps.

In the first attempt those gates were sped up and the delay stage was kept, giving 204 ps at typical, 278 ps at slow and 151 ps at fast in the open-loop test.

In the second attempt the inverter after the delay capacitor was skewed to switch near vdd_clk less the PMOS threshold, so that the lower threshold at 125 °C would offset the larger RC of the slow corner. The spread did not change (205, 284 and 152 ps).

In the third attempt the gate part of the loop was shortened further. The gate delay alone still spreads by 1.9 times between fast and slow, against 1.53 times for the RC, so no split of a 200 ps pulse between gates and RC meets both bounds. The pfd_cp bench now reads 211 ps at typical, 277 ps at slow and 158 ps at fast, so the slow corner exceeds the upper bound by 27 ps. The static phase error, which the wider pulse scales through the pump mismatch, stays far inside its limit at slow.

The next three attempts set most of the pulse by a ramp whose current comes from a beta multiplier inside the pfd, instead of by gates and an RC. Each was first judged in an open-loop deck of the schematic (pfd, pump with vtune held at 0.6 V, regulator, fb on ref for eight cycles, then ref stopped with the guard armed), which read 207, 276 and 155 ps on the old circuit against 211, 277 and 158 ps in the pfd_cp bench.

In the fourth attempt the delay stage became a pull-down starved by a mirror of a strong-inversion multiplier, with the NOR and both inverters kept. The pulse grew to 229 ps at typical, 318 ps at slow and 167 ps at fast. The multiplier's current moved only from 19 uA at fast to 16 uA at slow, and the starved stage's switch added one more gate delay.

In the fifth attempt the multiplier's pair ran in weak inversion (40 um and 320 um at 0.5 um, rppd of 7.9 kohm, about 10 uA), so its current grows with temperature about as fast as the rppd and the capacitance do. The NOR itself became the ramp, its series pull-up fed by a PMOS mirror of that current, followed by the two inverters. Once sized down (193, 246 and 153 ps) the spread was still 1.6 times, because the ramp had become charge sharing through the switches and the inverters were slow on its edge.

In the sixth attempt the ramp drives the flops' reset gates directly, with no gate between, so the pulse is mostly the time for a current-limited ramp to clear the flops. The ramp source sets the spread: 24 um gave 150, 177 and 129 ps, 12 um gave 278, 280 and 253 ps, and 8 um gave 418, 405 and 386 ps, so the ramp alone tracks inversely and the remaining gates set the small positive spread. With 15 um and small clear devices on the ramp, so that both flops are clear before it falls, the open-loop deck reads 202, 212 and 183 ps. With 6 fF more on one state node the pulse grows by about 25 ps and both flops still clear. The pfd_cp bench reads 205 ps at typical, 213.5 ps at slow and 182.6 ps at fast, with the static phase error at 4.2, 0.02 and 1.0 ps. A plain PMOS diode and rppd in place of the multiplier, tried on the way, gave 193, 232 and 155 ps and was not kept.
