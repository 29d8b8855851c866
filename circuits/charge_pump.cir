.subckt charge_pump up upb dn dnb vtune vdd vss
* bias, beta multiplier
xm1 nbias nbias vss vss sg13_lv_nmos w=8.4u l=1u ng=2 ad=1.6p as=2.86p pd=9.16u ps=18.2u ; unit of 25 ua, long for output resistance
xm2 pbias nbias source vss sg13_lv_nmos w=33.6u l=1u ng=8 ad=6.38p as=7.64p pd=36.6u ps=45.6u ; four units for the delta vgs
xr1 source vss vss rppd w=1u l=13.9u b=0 ; sets 25 ua at typical
xm3 pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u ; long for supply rejection
xm4 nbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u ; matches xm3
xm5 pbias vdd nbias vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak start-up link

* The beta multiplier passes about a tenth of the vdd ripple to nbias, so the down sources
* take their gate through a low-pass near 80 khz.
xr4 nbias sink_gate vss rppd w=0.5u l=400u b=0 ; about 200 kohm
xc3 sink_gate vss cap_cmim w=82u l=82u ; 10 pf

* down sources
xm6 sink sink_gate vss vss sg13_lv_nmos w=67.2u l=1u ng=16 ad=12.8p as=14p pd=73.3u ps=82.3u ; eight units, 200 ua
xm7 replica_sink sink_gate vss vss sg13_lv_nmos w=16.8u l=1u ng=4 ad=3.19p as=4.45p pd=18.3u ps=27.3u ; replica at a quarter

* up sources, gate held by the amplifier
xm8 source_up trim vdd vdd sg13_lv_pmos w=84u l=0.5u ng=12 ad=16p as=18.1p pd=88.6u ps=103u ; gate inside the amplifier range at slow and fast
xm9 replica_source trim vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3 ad=5.04p as=5.04p pd=29.4u ps=29.4u ; replica at a quarter

* steering switches
* The idle current is steered into its own node, held at vtune, instead of being switched off,
* so the source drains never swing toward the rails and a gate high at vdd_clk keeps the up
* switch off.
xm10 vtune upb source_up vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u ; 0.1 v drop at vtune 0.85 v
xm11 idle up source_up vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u ; matches xm10
xm12 vtune dn sink vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.1u ; 200 ua at vdd_clk gate
xm13 idle dnb sink vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.1u ; matches xm12

* dummies on vtune, driven in antiphase, take back the switch channel charge
* Half-size dummies left the up switch 1.7 fC a cycle ahead at fast with like inputs. These sizes
* halve that and leave slow as it was (note Loop settling run at slow, Second attempt).
xm26 vtune up vtune vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; a quarter of xm10
xm27 vtune dnb vtune vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u ; three quarters of xm12

* replica branch, both switches on, dc only
xm14 replica vss replica_source vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; quarter of xm10
xm15 replica replica_gate replica_sink vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; quarter of xm12

* The replica down switch takes the high level of dn or dnb, whichever is high, through a
* crossed pmos pair onto a held node. It then sees the main switch's gate drive without a vdd_clk
* port, and no steering edge reaches the replica node.
xm28 replica_gate dnb dn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; passes dn while dnb is low
xm39 replica_gate dn dnb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; passes dnb while dn is low
xc5 replica_gate vss cap_cmim w=11.5u l=11.5u ; 200 ff, holds the level through the overlap of dn and dnb

* replica amplifier, nmos pair
xm16 tail_n sink_gate vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 3 ua, low gm for a slow loop
xm17 mirror_n replica tail_n vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; narrow and long, its vgs leaves room below trim
xm18 trim vtune tail_n vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xm17
xm19 mirror_n mirror_n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; long load for gain
xm20 trim mirror_n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; long load for gain

* replica amplifier, pmos pair for low vtune
xm21 tail_p pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 3 ua, low gm for a slow loop
xm22 mirror_p replica tail_p vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; narrow, long and body at vdd so its vsg leaves room above trim
xm23 trim vtune tail_p vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xm22
xm24 mirror_p mirror_p vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; long load for gain
xm25 trim mirror_p vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; long load for gain

* idle node buffer, an nmos and a pmos follower transconductor in parallel
* The node takes the whole pump current for the length of an up or down pulse, so the buffer
* sources and sinks more than I_cp and the node's capacitor sets its bandwidth.
xm29 idle_tail sink_gate vss vss sg13_lv_nmos w=84u l=1u ng=20 ad=16p as=16.8p pd=91.6u ps=97.4u ; ten units, 250 ua
xm30 idle_mirror vtune idle_tail vss sg13_lv_nmos w=40u l=0.3u ng=8 ad=7.6p as=8.55p pd=43u ps=48.6u ; near weak inversion, short for a small gate-drain capacitance to the ripple on idle_mirror
xm31 idle idle idle_tail vss sg13_lv_nmos w=40u l=0.3u ng=8 ad=7.6p as=8.55p pd=43u ps=48.6u ; matches xm30
xm32 idle_mirror idle_mirror vdd vdd sg13_lv_pmos w=192u l=0.5u ng=32 ad=36.5p as=37.6p pd=204u ps=210u ; wide, so that xm30 keeps its drain at vtune 0.85 V and slow
xm33 idle idle_mirror vdd vdd sg13_lv_pmos w=192u l=0.5u ng=32 ad=36.5p as=37.6p pd=204u ps=210u ; matches xm32
* The pmos pair is small and its body sits on its tail. At slow its tail leaves saturation above
* vtune 0.6 V and follows vdd, which reaches vtune through the pair's gate capacitance.
xm47 idle_pbias sink_gate vss vss sg13_lv_nmos w=8.4u l=1u ng=2 ad=1.6p as=2.86p pd=9.16u ps=18.2u ; one unit, 25 ua
xm48 idle_pbias idle_pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.9u ps=27.6u ; diode for xm36, wide for a low saturation voltage
xm36 idle_tail_p idle_pbias vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20 ad=19p as=20.9p pd=107u ps=113u ; five units, 125 ua
xm37 idle_mirror_p vtune idle_tail_p idle_tail_p sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u ; small gate capacitance on vtune, short for a low threshold and room for the tail
xm38 idle idle idle_tail_p idle_tail_p sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u ; matches xm37
xm45 idle_mirror_p idle_mirror_p vss vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=6.08p as=7.28p pd=34u ps=43.1u ; wide, so that xm37 keeps its drain at vtune 0.35 V
xm46 idle idle_mirror_p vss vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=6.08p as=7.28p pd=34u ps=43.1u ; matches xm45
xc4 idle vss cap_cmim w=36.5u l=36.5u ; 2 pf, holds a 37 ps error to 3.7 mV

* idle node trim, a slow amplifier built like the replica amplifier
* The follower's gain of about 30 alone leaves the node 26 mV above vtune at 0.35 V and 11 mV
* below it at 0.85 V. This loop adds up to 50 uA into the node until it sits at vtune.
xm40 idle_trim_tail sink_gate vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 3 ua, slow and high gain
xm41 idle_sense idle idle_trim_tail vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xm17
xm42 idle_trim vtune idle_trim_tail vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xm41
xm43 idle_sense idle_sense vdd vdd sg13_lv_pmos w=3.9u l=1u ng=1 ad=1.33p as=1.33p pd=8.48u ps=8.48u ; current density of xm34, so both drains sit at one level
xm44 idle_trim idle_sense vdd vdd sg13_lv_pmos w=3.9u l=1u ng=1 ad=1.33p as=1.33p pd=8.48u ps=8.48u ; matches xm43
xm34 idle idle_trim vdd vdd sg13_lv_pmos w=126u l=1u ng=18 ad=23.9p as=25.3p pd=134u ps=140u ; 50 ua, weak inversion for gain
xm35 idle sink_gate vss vss sg13_lv_nmos w=16.8u l=1u ng=4 ad=3.19p as=4.45p pd=18.3u ps=27.3u ; 50 ua, centres the trim range
xc6 idle_trim vdd cap_cmim w=36.5u l=36.5u ; 2 pf to vdd, a pole near 1 mhz

* compensation to vdd so the up gates follow ripple
xc1 zero vdd cap_cmim w=81.6u l=81.6u ; 10 pf dominant pole
xr5 trim zero vss rppd w=1u l=4.4u b=0 ; 1.2 kohm, zero on the replica pole

cwire_vtune vtune vss 10f ; wire
cwire_idle idle vss 10f ; wire
.ends
