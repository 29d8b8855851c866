.subckt dtc_bias bias vdd_clk vss

* replica of the threshold inverter, its input on the resistor
xm1 x vr vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ as the dtc threshold nmos
xm2 x vr vdd_clk vdd_clk sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as the dtc threshold pmos

* second gain stage
xm3 bias x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same ratio as xm1 and xm2, a sixth of the size
xm4 bias x vdd_clk vdd_clk sg13_lv_pmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u $ as xm3

* master of the ramp currents
xm5 m bias vdd_clk vdd_clk sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one finger of the dtc current source
xm7 vr vss m vdd_clk sg13_lv_pmos w=2.667u l=0.13u ng=1 ad=0.9068p as=0.9068p pd=6.014u ps=6.014u $ replica of the dtc steering switch at the same current density, so xm5 sees the drain voltage of the dtc source
xr1 vr vss vss rppd w=1u l=40.9u $ sets the ramp current with the threshold voltage

* bias hold
xm6 vdd_clk bias vdd_clk vdd_clk sg13_lv_pmos w=40u l=4u ng=4 ad=6.8p as=10.2p pd=21.36u ps=32.04u $ gate cap to vdd_clk, dominant pole of the loop
c1 bias vss 20f $ wire
.ends
