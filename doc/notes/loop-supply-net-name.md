# Loop settling run: the IP came up unpowered

In the first settling runs vdd_clk sat at 0.2 V and no ref_x4 edge appeared, although the
regulator alone started at 1.045 V. The operating point fell back to source stepping and ended
with the regulator's divider at 0 V while the supply net read 1.2 V. The deck's supply net was
named vdd, as is the corner's parameter, and on the 134-port instance line of the top ngspice
took the net for the parameter, so the IP's vdd port was never joined to the supply. The benches
of the whole loop now call that net supply. With that change the same deck found its operating
point at once.
