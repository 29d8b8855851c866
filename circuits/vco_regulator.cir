.subckt vco_regulator vdd vdd_vco reference vss

* reference core, weak inversion, 10 ua a branch
* The core and its copies run from the regulated rail, because the core's current moves by about
* 40 %/V of its supply through the wide device's drain.
xcorediode core core vss vss sg13_lv_nmos w=100u l=1u ng=10 ad=19p as=22p pd=104u ps=124u   ; wide for weak inversion
xcorewide coremirror core coresource vss sg13_lv_nmos w=800u l=1u ng=80 ad=152p as=155p pd=830u ps=851u   ; eight times the diode
xcoreres coresource vss vss rsil w=1u l=1000u b=0   ; 7 kohm of silicide, whose rise with temperature holds n vt ln 8 over r nearly flat
xcoreload core coremirror vdd_vco vdd_vco sg13_lv_pmos w=40u l=2u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u   ; long for matching at 10 ua
xcoremirror coremirror coremirror vdd_vco vdd_vco sg13_lv_pmos w=40u l=2u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u   ; matched to xcoreload

* start-up, pulls the mirror gates low until the core diode conducts
xstartpull startsense vss vdd_vco vdd_vco sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; well under 1 ua, always on
xstartsense startsense core vss vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u   ; overcomes the pull once the core runs
xstartkick coremirror startsense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; small, only starts the core

* rail start-up, holds the pass device on until the core current runs
xrunsense running coremirror vdd_vco vdd_vco sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u   ; a fifth of the core current
xrunleak running vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; under 1 ua
xkickpull kick vss vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; a few ua, from vdd while the rail is down
xkicksense kick running vss vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u   ; overcomes the pull once the core runs
xkick gate kick vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u   ; beats the gate diode
xkickreference vdd kick reference vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; lifts the reference so that the rail settles from above

* reference level, a diode and the core current through an rppd resistor
* The diode's fall with temperature and threshold, and the silicide's spread against rppd, were
* balanced so that the level is the same at the slow, typical and fast corners.
xrefsource reference coremirror vdd_vco vdd_vco sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; a tenth of the core current, 1 ua
xrefres reference refdiode vss rppd w=0.5u l=355u b=0   ; 185 kohm
xrefdiode refdiode refdiode vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; long, in weak inversion
xrefcap reference vss cap_cmim w=58u l=58u   ; 5 pf, a pole near 150 khz

* amplifier bias
xtailsource biasn coremirror vdd_vco vdd_vco sg13_lv_pmos w=40u l=2u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u   ; a copy of the core current, 10 ua
xtaildiode biasn biasn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; mirror unit for the tail
xtail tail biasn vss vss sg13_lv_nmos w=60u l=1u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u   ; 150 ua, fifteen times the diode

* error amplifier, nmos pair with pmos mirror and a resistor split
xinfb mirror fb tail vss sg13_lv_nmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u   ; weak inversion, 75 ua
xinref amp reference tail vss sg13_lv_nmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u   ; matched to xinfb
xloaddiode mirror mirror vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u   ; referred to vdd, so the pass gate follows the supply
xloadout amp mirror vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u   ; matched to xloaddiode
xsplitres amp split vss rppd w=1u l=96u b=0   ; 25 kohm sets the amplifier gain above about 8 mhz
xsplitcap split mirror cap_cmim w=25.8u l=25.8u   ; 1 pf, full mirror gain below about 8 mhz

* second stage and gate driver
xdrivesource drive amp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u   ; twice the mirror load, about 50 ua in regulation
xdrivediode drive drive vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u   ; low impedance keeps its pole far above the crossover
xgatesink gate drive vss vss sg13_lv_nmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u   ; three times the diode, about 190 ua at 5 ma
xgateoff vdd gate vss rppd w=1u l=76u b=0   ; 20 kohm takes the leakage of xgatesink when hot
xgatediode gate gate vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10 ad=19p as=22p pd=104u ps=124u   ; one fortieth of the pass device
xpass vdd_vco gate vdd vdd sg13_lv_pmos w=4000u l=0.13u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u   ; 7 ma with 0.18 v across it at the trough

* feedback divider
xfbtop vdd_vco fb vss rppd w=1u l=41.2u b=0   ; 10.7 kohm, fb at the reference level
xfbbottom fb vss vss rppd w=1u l=58.7u b=0   ; 15.3 kohm
xfbfeed vdd_vco fb cap_cmim w=100u l=100u   ; 15 pf, full feedback above 1 mhz

* output capacitance, gate oxide about eight times denser than cap_cmim
xdirect vss vdd_vco vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u   ; 250 pf at the core
xbank1 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u   ; 1.75 nf in seven parts behind the zero resistor
xbank2 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u
xbank3 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u
xbank4 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u
xbank5 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u
xbank6 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u
xbank7 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u
xzero vdd_vco decap vss rsil w=20u l=3u b=0   ; 1.2 ohm, a zero near 75 mhz
cwire vdd_vco vss 1p   ; wire

.ends vco_regulator
