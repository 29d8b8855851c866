# dtc: delay change with vdd_clk

The delay at code 2048 moves by about 1.3 ps for each millivolt of vdd_clk at the typical corner, measured statically with the bias loop settled. The ramp part follows the supply only weakly, because the threshold and the ramp current both scale with the replica threshold. Most of the change comes from the fixed part of the delay, about 0.3 ns of gates on vdd_clk plus the crossing of the threshold inverter, whose speed depends on the supply. A replica of the steering switch in dtc_bias, which gives the master the same drain voltage as the dtc source, reduced the change by about 10 %. The figure is reported as measured and is left for the supply budget.
