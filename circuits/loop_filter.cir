.subckt loop_filter vtune vctrl hold vdd vdd_vco vss
* zero branch
xr1 vtune zero vss rppd w=1u l=14.91u b=0 ; 3.9 kohm with both heads at typical
xc1 zero vss cap_cmim w=208.2u l=208.2u ; 65 pF with its edge capacitance

* first pole
xc2 vtune vss cap_cmim w=46.2u l=46.2u ; 3.2 pF

* second pole
xr3 vtune vctrl vss rppd w=1u l=9.85u b=0 ; 2.6 kohm
xc3 vctrl vss cap_cmim w=32.66u l=32.66u ; 1.6 pF

* hold at mid-window
* While hold is high a divider of vdd_vco drives the zero node, and vtune and vctrl follow it
* through r1 and r3, so all three nodes sit at one level when the loop is released. The switches
* sit at the divider's ends, where their gates have the whole supply, and the divider draws
* current only while it holds.
xholdinvertn hold_n hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; one gate load
xholdinvertp hold_n hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; one gate load
xholdbuffern hold_buffered hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; both switches turn within a stage of each other
xholdbufferp hold_buffered hold_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; whatever the edge of hold
xholdtop hold_top hold_n vdd_vco vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35u ps=43.6u ; about 90 ohm, a small share of the divider at every corner
xrholdtop hold_top zero vss rppd w=2u l=18u b=0 ; 2.3 kohm
xrholdbottom zero hold_bottom vss rppd w=2u l=32u b=0 ; 4.2 kohm, 0.6 V from a 0.94 V vdd_vco with the switches
xholdbottom hold_bottom hold_buffered vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; about 50 ohm

cwire_vtune vtune vss 5f ; wire
cwire_vctrl vctrl vss 5f ; wire
cwire_hold hold vss 5f ; wire
.ends
