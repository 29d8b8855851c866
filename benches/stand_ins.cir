* behavioural stand-ins with the ports of the leaf blocks, for benches only

.subckt clock_regulator_stand_in vdd vdd_clk vss
eout internal vss vdd vss 0.87
rout internal vdd_clk 1
.ends

.subckt pfd_stand_in ref fb up upb dn dnb guard_arm guard_clear guard_tripped vdd_clk vss
asense [ref fb] [dref dfb] sense
aone one high
aflop_up one dref low reset dup dupb flop
aflop_dn one dfb low reset ddn ddnb flop
aboth [dup ddn] overlap both
adelay overlap reset reset_delay
adrive [dup dupb ddn ddnb] [up upb dn dnb] drive
rtripped guard_tripped vss 1meg
.model sense adc_bridge(in_low=0.45 in_high=0.6 rise_delay=1p fall_delay=1p)
.model high d_pullup(load=0)
.model low d_pulldown(load=0)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=20p fall_delay=20p)
.model reset_delay d_buffer(rise_delay=150p fall_delay=20p)
.model drive dac_bridge(out_low=0 out_high=1.044 out_undef=0.5 t_rise=30p t_fall=30p)
alow low low
.ends

.subckt charge_pump_stand_in up upb dn dnb vtune vdd vss
bup vdd vtune i=200u/(1+exp(-(v(up)-0.52)/0.02))
bdn vtune vss i=200u/(1+exp(-(v(dn)-0.52)/0.02))
.ends

.subckt loop_filter_stand_in vtune vctrl vss
r1 vtune zero 3.9k
c1 zero vss 65p
c2 vtune vss 3.2p
r3 vtune vctrl 2.6k
c3 vctrl vss 1.6p
.ends
