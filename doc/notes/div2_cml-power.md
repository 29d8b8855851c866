# div2_cml power

The three div2_cml instances draw 6.28 mW at typical in the div5 bench, against 5.5 mW in the architecture's power budget. The first instance takes 2.12 mW, and the second and third take about the same, because their clock pairs are mirrors whose current rises with the clock swing and the CML swing of the previous divider is as large as the tank's. A longer reference resistor (24 µm instead of 20 µm) gave 5.76 mW in a three-instance run, and 28 µm gave 5.30 mW, but at 28 µm the third instance stopped toggling at the slow corner. The reference stays at 20 µm, because the first instance also sets the chain's f_max at the slow corner, where the margin is under 2 %.
