.subckt loop_filter vtune vctrl vss
* zero branch
xr1 vtune zero vss rppd w=1u l=14.91u b=0 ; 3.9 kohm with both heads at typical
xc1 zero vss cap_cmim w=208.2u l=208.2u ; 65 pF with its edge capacitance

* first pole
xc2 vtune vss cap_cmim w=46.2u l=46.2u ; 3.2 pF

* second pole
xr3 vtune vctrl vss rppd w=1u l=9.85u b=0 ; 2.6 kohm
xc3 vctrl vss cap_cmim w=32.66u l=32.66u ; 1.6 pF

cwire_vtune vtune vss 5f ; wire
cwire_vctrl vctrl vss 5f ; wire
.ends
