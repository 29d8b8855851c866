# output_buffer supply sensitivity

The first output_buffer used a 2 µm gain stage, a 16 µm driver and 4 µm gate devices. At the slow corner its path from the CML input to clk_out took about 450 ps and moved 1.32 ps per mV of vdd_clk. The output path's share of the supply jitter budget is 0.05 ps/mV at vdd, which with the regulator's 26 dB of rejection allows about 1.0 ps/mV on vdd_clk. Every stage was widened about three times (a 6 µm gain stage behind a 96 fF coupling capacitor, 8 µm gate devices and a 32 µm driver), which cut the slow-corner delay to about 370 ps and the sensitivity to 0.92 ps/mV, for about 0.05 mW more at typical.
