.subckt doubler_fixed ref_x2 ref_x4 bias vdd_clk vss

* fixed delay, both codes zero, the dtc's shortest delay
xdtc ref_x2 delayed bias vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vdd_clk vss dtc

* doubling xor; ref_x4 rises on every ref_x2 edge
xxor ref_x2 delayed ref_x4 vdd_clk vss xor_gate

* wire to the pfd and the period detector
cwire_ref_x4 ref_x4 vss 10f $ wire
.ends
