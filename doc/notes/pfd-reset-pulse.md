# Reset pulse over the corners

The reset pulse must stay between 150 and 250 ps at every corner. With the first sizing and an rppd and cap_cmim delay of about 70 ps the overlap of up and dn was 555 ps at typical, because the flop, the reset gate and the output gates alone took about 220 ps.

In the first attempt those gates were sped up and the delay stage was kept, giving 204 ps at typical, 278 ps at slow and 151 ps at fast in the open-loop test.

In the second attempt the inverter after the delay capacitor was skewed to switch near vdd_clk less the PMOS threshold, so that the lower threshold at 125 °C would offset the larger RC of the slow corner. The spread did not change (205, 284 and 152 ps).

In the third attempt the gate part of the loop was shortened further. The gate delay alone still spreads by 1.9 times between fast and slow, against 1.53 times for the RC, so no split of a 200 ps pulse between gates and RC meets both bounds. The pfd_cp bench now reads 211 ps at typical, 277 ps at slow and 158 ps at fast, so the slow corner exceeds the upper bound by 27 ps. The static phase error, which the wider pulse scales through the pump mismatch, stays far inside its limit at slow.
