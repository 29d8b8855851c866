* lc oscillator core, band bank and varactor
.subckt vco vctrl b0 b1 b2 b3 b4 tankp tankn vdd vss

* cross-coupled pair
xcorep tankp tankn tail vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u ; low gate-source voltage keeps the tail out of triode, shared drains for less junction on vdd
xcoren tankn tankp tail vss sg13_lv_nmos w=40u l=0.13u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u ; same as its pair

* tail source, 80 x the reference diode
xtail tail tailgate vss vss sg13_lv_nmos w=320u l=0.5u ng=160 ad=60.8p as=61.4p pd=381u ps=385u ; 4.4 mA at 0.2 V saturation voltage
xtailfilter refn tailgate vss rppd w=0.5u l=38u ; 20 kohm with the 1 pf below
xtailcap tailgate vss cap_cmim w=26u l=26u ; filter corner near 8 MHz

* constant-gm reference, 55 uA a branch
xrefdiode refn refn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; mirror unit for the tail
xrefwide refx refn refs vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u ; 4 x the diode
xrefdegen refs vss vss rsil w=1u l=280u ; sets 55 uA with the 4 x ratio, silicide so its tempco offsets the mobility's
xrefsource refx refgate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u ; wide for a high gate level at 1.14 V
xrefmirror refn refgate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u ; 1:1 with its pair

* start-up, pulls the source gates low until the reference diode conducts
xstartpull startsense vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; under 1 uA, always on
xstartsense startsense refn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; overcomes the pull once the reference runs
xstartkick refgate startsense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; turns the sources on from the zero-current state

* amplifier holding refx at refn, so both sources see the same drain voltage and the current ignores vdd
xampx ampmirror refx amptail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short for a high threshold, leaves the tail 0.15 V at slow
xampn refgate refn amptail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pair of the above
xampload ampmirror ampmirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror load
xampout refgate ampmirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror output
xamptail amptail refn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 7 uA from the reference
xampcomp refgate vdd cap_cmim w=18u l=18u ; dominant pole, referred to vdd so the gate follows the supply

* bank off-state bias, the reference diode voltage filtered
xofffilter refn offbias vss rppd w=0.5u l=38u ; 20 kohm, carries only leakage, 0.49 V keeps the off plates above ground
xoffcap offbias vss cap_cmim w=18u l=18u ; holds the node against plate current

* fixed tank capacitance, linear and clear of vdd
xcfixed tankp tankn cap_cmim w=15.5u l=15.5u ; 360 fF puts band 15 near 6.25 GHz at mid-window

* band bank, per bit: plate caps, switch, plate bias
xc0p tankp plate0p cap_cmim w=3.2u l=3.2u ; 15 fF per side, 34 MHz step
xc0n tankn plate0n cap_cmim w=3.2u l=3.2u
xsw0 plate0p b0 plate0n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; ron 170 ohm, q near 20 with the unit caps
xinv0p bias0 b0 offbias offbias sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; leakage only
xinv0n bias0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; leakage only
xr0p plate0p bias0 vss rppd w=0.5u l=75u ; 40 kohm, small load on the tank
xr0n plate0n bias0 vss rppd w=0.5u l=75u

xc1p tankp plate1p cap_cmim w=3.2u l=6.4u
xc1n tankn plate1n cap_cmim w=3.2u l=6.4u
xsw1 plate1p b1 plate1n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u ; scaled with its cap
xinv1p bias1 b1 offbias offbias sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv1n bias1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr1p plate1p bias1 vss rppd w=0.5u l=75u
xr1n plate1n bias1 vss rppd w=0.5u l=75u

xc2p tankp plate2p cap_cmim w=6.4u l=6.4u
xc2n tankn plate2n cap_cmim w=6.4u l=6.4u
xsw2 plate2p b2 plate2n vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
xinv2p bias2 b2 offbias offbias sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv2n bias2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr2p plate2p bias2 vss rppd w=0.5u l=75u
xr2n plate2n bias2 vss rppd w=0.5u l=75u

xc3p tankp plate3p cap_cmim w=6.4u l=12.8u
xc3n tankn plate3n cap_cmim w=6.4u l=12.8u
xsw3 plate3p b3 plate3n vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.1u ps=42.7u
xinv3p bias3 b3 offbias offbias sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv3n bias3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr3p plate3p bias3 vss rppd w=0.5u l=75u
xr3n plate3n bias3 vss rppd w=0.5u l=75u

xc4p tankp plate4p cap_cmim w=12.8u l=12.8u
xc4n tankn plate4n cap_cmim w=12.8u l=12.8u
xsw4 plate4p b4 plate4n vss sg13_lv_nmos w=64u l=0.13u ng=32 ad=12.2p as=12.8p pd=76.2u ps=80.8u
xinv4p bias4 b4 offbias offbias sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv4n bias4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr4p plate4p bias4 vss rppd w=0.5u l=75u
xr4n plate4n bias4 vss rppd w=0.5u l=75u

* varactor, gate on vctrl, channel ac-coupled to the tank and held at ground
xccp tankp varp cap_cmim w=28u l=28u ; 1.2 pF, passes most of the tank swing for a broad tuning curve
xccn tankn varn cap_cmim w=28u l=28u
xvarp varp vctrl varp vss sg13_lv_nmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=124u rfmode=1 ; minimum length has the highest threshold, centring the curve in the window
xvarn varn vctrl varn vss sg13_lv_nmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=124u rfmode=1
xrvarp varp vss vss rppd w=0.5u l=4.5u ; 2.5 kohm, settles the channel level within 2 ns
xrvarn varn vss vss rppd w=0.5u l=4.5u

* wire
cwirep tankp vss 10f
cwiren tankn vss 10f
.ends vco
