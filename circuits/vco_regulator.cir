.subckt vco_regulator vdd vdd_vco reference vss

* reference core, weak inversion, about 1 ua a branch
xcorediode core core vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u   ; long and wide for weak inversion
xcorewide coremirror core coresource vss sg13_lv_nmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83u ps=104u   ; eight times the diode
xcoreres coresource vss vss rppd w=0.5u l=134u b=0   ; 70 kohm sets the current to n vt ln 8 over r
xcoreload core coremirror vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; long mirror keeps the current off vdd
xcoremirror coremirror coremirror vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* start-up, pulls the mirror gates low until the core diode conducts
xstartpull startsense vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; well under 1 ua, always on
xstartsense startsense core vss vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u   ; overcomes the pull once the core runs
xstartkick coremirror startsense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reference level, two diodes and the core current through a resistor
xrefsource referencesum coremirror vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; copy of the core current
xrefres referencesum refstack vss rppd w=0.5u l=400u b=0   ; 208 kohm, rises with temperature as the diodes fall
xrefupper refstack refstack refmid vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreflower refmid refmid vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreffilter referencesum reference vss rppd w=0.5u l=770u b=0   ; 400 kohm, with the 10 pf a pole near 40 khz
xrefcap reference vss cap_cmim w=80u l=80u   ; 9.6 pf

* amplifier bias
xtailsource biasn coremirror vdd vdd sg13_lv_pmos w=40u l=4u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u   ; ten copies of the core current
xtaildiode biasn biasn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtail tail biasn vss vss sg13_lv_nmos w=40u l=1u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u   ; 100 ua

* error amplifier, nmos pair with pmos mirror and a resistor split
xinfb mirror fb tail vss sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u
xinref amp reference tail vss sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u   ; matched to xinfb
xloaddiode mirror mirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xloadout amp mirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u   ; matched to xloaddiode
xsplitres amp split vss rppd w=1u l=38u b=0   ; 10 kohm sets the amplifier gain above a few mhz
xsplitcap split mirror cap_cmim w=60u l=60u   ; 5.4 pf, full mirror gain at low frequency

* second stage and gate driver
xdrivesource drive amp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u   ; twice the mirror load, 100 ua
xdrivediode drive drive vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xgatesink gate drive vss vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u   ; 150 ua at balance
xgateoff vdd gate vss rppd w=1u l=76u b=0   ; 20 kohm takes the leakage of xgatesink when hot
xgatediode gate gate vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10 ad=19p as=22p pd=104u ps=124u   ; one fortieth of the pass device
xpass vdd_vco gate vdd vdd sg13_lv_pmos w=4000u l=0.13u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u   ; 7 ma with 0.18 v across it at the trough

* feedback divider
xfbtop vdd_vco fb vss rppd w=1u l=6.2u b=0   ; 1.6 kohm, fb at the reference level
xfbbottom fb vss vss rppd w=1u l=90u b=0   ; 23 kohm
xfbfeed vdd_vco fb cap_cmim w=100u l=100u   ; 15 pf

* output capacitance, gate oxide about eight times denser than cap_cmim
xdirect vss vdd_vco vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u   ; 250 pf at the core
xbank1 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u   ; 750 pf behind the zero resistor
xbank2 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u
xbank3 vss decap vss vss sg13_lv_nmos w=4000u l=5u ng=400 ad=760p as=763p pd=4.15e+03u ps=4.17e+03u
xzero vdd_vco decap vss rsil w=20u l=5u b=0   ; 2 ohm puts a zero near 100 mhz
cwire vdd_vco vss 1p   ; wire

.ends vco_regulator
