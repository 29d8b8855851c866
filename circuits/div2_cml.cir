.subckt div2_cml clkp clkn ip in qp qn vdd vss

* bias reference
xrref vdd vcm vss rppd w=0.5u l=20u $ 10.5 kohm, about 50 uA into the diode
xmref vcm vcm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode, one fifth of a clock device
xccm vcm vss cap_cmim w=6u l=6u $ 54 fF keeps the bias quiet

* clock coupling
* The input is AC-coupled because a tank common mode at vdd leaves the clock pair no headroom.
xcp clkp gp cap_cmim w=8u l=8u $ 96 fF, passes about 80 % of the swing to the clock gate
xcn clkn gn cap_cmim w=8u l=8u $ as xcp
xrgp gp vcm vss rppd w=0.5u l=20u $ 10.5 kohm, corner near 160 mhz
xrgn gn vcm vss rppd w=0.5u l=20u $ as xrgp

* master latch, tracks while clkp is high
xrla vdd ip vss rppd w=1u l=3.5u $ 0.97 kohm, loop gain above one at the slow corner
xrlb vdd in vss rppd w=1u l=3.5u $ as xrla
xmcm trackm gp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ clock pair, mirrors the diode and steers the current
xmhm holdm gn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ as xmcm
xmdm1 in qn trackm vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ data pair, low overdrive for headroom
xmdm2 ip qp trackm vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ as xmdm1
xmxm1 ip in holdm vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ cross pair, regenerates in hold
xmxm2 in ip holdm vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as xmxm1

* slave latch, tracks while clkn is high
xrlc vdd qp vss rppd w=1u l=3.5u $ as xrla
xrld vdd qn vss rppd w=1u l=3.5u $ as xrla
xmcs tracks gn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ as xmcm
xmhs holds gp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ as xmcm
xmds1 qn ip tracks vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ as xmdm1
xmds2 qp in tracks vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ as xmdm1
xmxs1 qp qn holds vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as xmxm1
xmxs2 qn qp holds vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as xmxm1

* wire
cwip ip vss 4f
cwin in vss 4f
cwqp qp vss 4f
cwqn qn vss 4f
.ends div2_cml
