.subckt clock_regulator vdd vdd_clk vss

* reference divider and filter
xrtop vdd tap vss rppd w=0.5u l=158u b=0   ; 69 % of a 120 kohm string
xrbottom tap vss vss rppd w=0.5u l=71u b=0
xrfilter1 tap filtered vss rppd w=0.5u l=385u b=0   ; two 200 kohm sections, poles near 50 khz
xcfilter1 filtered vss cap_cmim w=94u l=94u   ; 13 pf
xrfilter2 filtered ref vss rppd w=0.5u l=385u b=0
xcfilter2 ref vss cap_cmim w=94u l=94u

* feedback divider
xrfbtop vdd_clk fb vss rppd w=1u l=99u b=0   ; 26 kohm, fb near 0.35 v
xrfbbottom fb vss vss rppd w=1u l=55u b=0
xcfeed vdd_clk fb cap_cmim w=163u l=163u   ; 40 pf, full feedback above 200 khz

* The pass device's output conductance lets about 5 % of the supply ripple through at 125 c.
* One thirty-third of the ripple fed to fb makes the loop cancel part of it. Its ratio to xcfeed
* bounds the overcorrection when that conductance is small, as at -40 c or light load.
xcripple vdd fb cap_cmim w=28.9u l=28.9u   ; 1.25 pf

* tail bias
xrbias biasp vss vss rppd w=1u l=80u b=0   ; about 30 ua
xm4 biasp biasp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u   ; long for a quiet tail
xrgate biasp tailgate vss rppd w=0.5u l=770u b=0   ; 400 kohm
xcgate tailgate vdd cap_cmim w=115u l=115u   ; 20 pf, holds the tail source-gate voltage against ripple
xm3 tail tailgate vdd vdd sg13_lv_pmos w=192u l=1u ng=48 ad=36.5p as=37.7p pd=210u ps=219u   ; twelve times xm4 for a 300 ua tail

* error amplifier, pmos pair with resistor-split nmos mirror
xm1 a fb tail vdd sg13_lv_pmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=125u ps=145u   ; w for 150 ua near weak inversion
xm2 d ref tail vdd sg13_lv_pmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=125u ps=145u   ; matched to xm1
xml1 d d vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u   ; load diode, 150 ua
xml2 a d vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u   ; matched to xml1
xra a split vss rppd w=1u l=38u b=0   ; 10 kohm, sets the amplifier gain above 3 mhz
xca split d cap_cmim w=60u l=60u   ; 5.4 pf, full mirror gain below 500 khz

* gate driver
xm7 gate a vss vss sg13_lv_nmos w=44u l=0.5u ng=8 ad=8.36p as=10p pd=47u ps=58.6u   ; 2.2 times the load diode
xroff vdd gate vss rppd w=1u l=19u b=0   ; 5 kohm takes the leakage of xm7 at 125 c so that the pass device turns off
xm10 gate gate vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10 ad=19p as=22p pd=104u ps=124u   ; one fortieth of the pass device
xm11 vdd_clk gate vdd vdd sg13_lv_pmos w=4000u l=0.13u ng=400 ad=760p as=763p pd=4.15m ps=4.17m   ; 8 ma with 0.13 v drop at 125 c

* output decoupling
xcout1 vdd_clk vss cap_cmim w=300u l=280u   ; 250 pf direct for the clock stages' edges
xcout2 vdd_clk vss cap_cmim w=300u l=280u
xcout3 decap vss cap_cmim w=300u l=280u
xcout4 decap vss cap_cmim w=300u l=280u
xcout5 decap vss cap_cmim w=300u l=280u
xcout6 decap vss cap_cmim w=300u l=280u
xcout7 decap vss cap_cmim w=300u l=280u
xcout8 decap vss cap_cmim w=300u l=280u
xresr vdd_clk decap vss rsil w=20u l=5u b=0   ; 2 ohm with the 750 pf bank puts a zero near 100 mhz for phase margin
cwire vdd_clk vss 1p   ; wire

.ends clock_regulator
