.subckt output_buffer inp inn enable clk_out vdd_clk vss

* cml to cmos, self-biased at the trip point so the duty follows the input
xcin inp g0 cap_cmim w=8u l=8u $ 96 fF, about eight times the inverter gate
xrin o1 g0 vss rppd w=0.5u l=60u $ 31 kohm self bias
xcdummy inn vss cap_cmim w=3u l=3u $ 14 fF, balances the load on inn
xmp1 o1 g0 vdd_clk vdd_clk sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ gain stage, wide for a short delay at 0.99 v
xmn1 o1 g0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xmp1
xmp2 o2 o1 vdd_clk vdd_clk sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ squares the edges, o2 follows inp
xmn2 o2 o1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xmp2
xmp3 o3 o2 vdd_clk vdd_clk sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ flop clock, rises as o2 falls
xmn3 o3 o2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ as xmp3

* enable flop, samples while the output clock is low
* enable is taken on the falling output edge, so ens changes only while o2 is low and the
* gate below never cuts a pulse short.
xme1 ne1 enable vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ first stage, 640 ps to settle
xme2 xe o3 ne1 vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xme1
xme3 xe enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xme1
xme4 ye o3 vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge
xme5 ye xe ne5 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ evaluate
xme6 ne5 o3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xme5
xme7 enb ye vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output stage, one gate load
xme8 enb o3 ne8 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xme7
xme9 ne8 ye vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xme7
xmep ens enb vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static copy of the dynamic flop output
xmen ens enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xmep

* clock gate
xmgp1 gate o2 vdd_clk vdd_clk sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ drives about 60 fF of driver gate
xmgp2 gate ens vdd_clk vdd_clk sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as xmgp1
xmgn1 gate o2 ngate vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ two in series, as fast as the pull-up
xmgn2 ngate ens vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as xmgn1

* fabric driver
xmdp clk_out gate vdd_clk vdd_clk sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ 230 fF load, sized for delay and so for supply sensitivity
xmdn clk_out gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ as xmdp, even rise and fall

* wire
cwout clk_out vss 20f
.ends output_buffer
