.subckt div5 clkp clkn fb vdd vdd_clk vss

* bias diode for every current in the cell
xrref vdd vcm vss rppd w=0.5u l=20u $ 10.5 kohm, about 50 uA
xmref vcm vcm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ diode, unit of every mirror below
xccm vcm vss cap_cmim w=5u l=5u $ 38 fF keeps the bias quiet

* input gain stage
* A plain self-biased inverter has too little gain at 3.6 GHz at the slow corners, so the
* counter clock comes from a resistor-loaded stage that swings about 0.8 V.
xcin clkp g0 cap_cmim w=5u l=5u $ 38 fF coupling
xrin g0 vcm vss rppd w=0.5u l=20u $ 10.5 kohm to the bias diode
xmin0 o0 g0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ eight units at rest, pulls o0 near ground at the peaks
xrl0 vdd o0 vss rppd w=1u l=5u $ 1.4 kohm, sets the swing and a 25 ps rise

* push-pull stage, nmos gate on the bias diode, pmos gate self-biased
xcmn o0 gn1 cap_cmim w=6u l=6u $ 54 fF coupling
xcmp o0 gp1 cap_cmim w=6u l=6u $ as xcmn
xrmn gn1 vcm vss rppd w=0.5u l=20u $ 10.5 kohm to the bias diode
xrmp o1 gp1 vss rppd w=0.5u l=40u $ 21 kohm, the pmos carries the nmos current at rest
xmin1 o1 gn1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ three units at rest, switched hard by the wide swing
xmip1 o1 gp1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ matches the nmos pull-down
xmip2 ck o1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ counter clock, 40 ps edges into about 40 fF
xmin2 ck o1 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ trip set for about 54 % clock-high at the slow corner

* counter flop a, samples nand(c, xc)
xma1 na1 c vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ charges xa in the short clock-low phase
xma2 na1 xc vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ as xma1
xma3 xa ck na1 vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ as xma1
xma4 xa c na3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ nand pull-down, series
xma5 na3 xc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xma4
xma6 ya ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ precharge
xma7 ya xa na7 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ evaluates within the clock-high phase
xma8 na7 ck vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xma7
xma9 a ya vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ output stage, drives flop b
xma10 a ck na10 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xma9
xma11 na10 ya vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xma9

* counter flop b, samples not a
xmb1 nb1 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ first stage pull-up, two in series
xmb2 xb ck nb1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xmb1
xmb3 xb a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ first stage pull-down
xmb4 yb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xma6
xmb5 yb xb nb5 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xma7
xmb6 nb5 ck vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xma7
xmb7 b yb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ output stage, drives flop c and the retimer
xmb8 b ck nb8 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xmb7
xmb9 nb8 yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xmb7

* counter flop c, samples not b
xmc1 nc1 b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xmb1
xmc2 xc ck nc1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xmb1
xmc3 xc b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ xc also feeds flop a, so it falls fast
xmc4 yc ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xma6
xmc5 yc xc nc5 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xma7
xmc6 nc5 ck vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xma7
xmc7 c yc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xma9
xmc8 c ck nc8 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xma9
xmc9 nc8 yc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xma9

* retimer clock coupling
xcp clkp gp cap_cmim w=4u l=4u $ 24 fF, about four times the clock gate
xcn clkn gn cap_cmim w=4u l=4u $ as xcp
xrgp gp vcm vss rppd w=0.5u l=20u $ 10.5 kohm to the bias diode
xrgn gn vcm vss rppd w=0.5u l=20u $ as xrgp

* retimer data reference, high enough to keep the clock pair out of triode
xrrt vdd ref vss rppd w=0.5u l=4u $ three quarters of vdd
xrrb ref vss vss rppd w=0.5u l=12u
xcref ref vss cap_cmim w=5u l=5u $ quiet reference

* retimer master, tracks b while clkp is high
* b changes 130 to 220 ps after clkp falls and holds for two periods or more, so the
* sample at the next clkp fall has at least 60 ps of margin at 3.6 GHz.
xrma vdd mp vss rppd w=1u l=4.5u $ 1.2 kohm for about 0.5 v of swing
xrmb vdd mn vss rppd w=1u l=4.5u $ as xrma
xmrc1 tm gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ clock pair, four units at rest
xmrc2 hm gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ as xmrc1
xmrd1 mn b tm vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ full-swing cmos data against the reference
xmrd2 mp ref tm vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ as xmrd1
xmrx1 mp mn hm vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ regenerates in hold
xmrx2 mn mp hm vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ as xmrx1

* retimer slave, tracks while clkn is high so fb follows clkp falling
xrsa vdd sp vss rppd w=1u l=4.5u $ as xrma
xrsb vdd sn vss rppd w=1u l=4.5u $ as xrma
xmsc1 ts gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ as xmrc1
xmsc2 hs gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ as xmrc1
xmsd1 sn mp ts vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ as xmrd1
xmsd2 sp mn ts vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ as xmrd1
xmsx1 sp sn hs vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ as xmrx1
xmsx2 sn sp hs vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ as xmrx1

* output cml to cmos on vdd_clk
* fb ends in inverters like the xor_gate's output, so that its edges into the pfd match
* ref_x4's at every corner. The coupling stays on sp, because its kick through xrout onto vcm
* upset the counter at 3.53 GHz when it was taken from sn.
xcout sp g2 cap_cmim w=4u l=4u $ 24 fF coupling
xrout g2 vcm vss rppd w=0.5u l=20u $ 10.5 kohm to the bias diode
xmon0 o2 g2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ three units at rest, rail to rail at 625 mhz
xrl2 vdd_clk o2 vss rppd w=0.5u l=6u $ 3.2 kohm load
xmap fbp o2 vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ restores a cmos edge after the resistor load
xman fbp o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xmap
xmbp fbn fbp vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as the xor_gate's xm12, and keeps fb's polarity
xmbn fbn fbp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xmbp
xmop fb fbn vdd_clk vdd_clk sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.75p as=0.75p pd=5.08u ps=5.08u $ 71 ps rise at tt and 101 ps at slow into the pfd and 10 fF, as ref_x4
xmon fb fbn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ fall within 2 ps of ref_x4's

* wire
cwfb fb vss 10f
cwck ck vss 5f
.ends div5
