# Replica down switch gate level

The replica down switch was first gated by a resistor divider at 0.87 of vdd, while the main down switch is gated by dn at the vdd_clk level. The clock regulator delivers about 0.889 of vdd at typical, and with vtune above 0.6 V the down switch works as a cascode, so the 22 mV gate difference moved the replica sink node and gave 1.05 % up/down mismatch at vtune 0.6 V. The replica now has two down switches in parallel, gated by dn and dnb, one of which is always high at the vdd_clk level. The mismatch at 0.6 V fell to 0.03 % at typical.
