.subckt eskquad ref clk_out ref_buf clk_logic early sel0 sel1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 ar0 ar1 ar2 ar3 ar4 ar5 ar6 ar7 ar8 ar9 ar10 ar11 ar12
+ ar13 ar14 ar15 ar16 ar17 ar18 ar19 ar20 ar21 ar22 af0 af1 af2 af3 af4 af5 af6 af7 af8 af9 af10
+ af11 af12 af13 af14 af15 af16 af17 af18 af19 af20 af21 af22 br0 br1 br2 br3 br4 br5 br6 br7 br8
+ br9 br10 br11 br12 br13 br14 br15 br16 br17 br18 br19 br20 br21 br22 bf0 bf1 bf2 bf3 bf4 bf5 bf6
+ bf7 bf8 bf9 bf10 bf11 bf12 bf13 bf14 bf15 bf16 bf17 bf18 bf19 bf20 bf21 bf22 b0 b1 b2 b3 b4
+ out_enable guard_arm guard_clear guard_tripped vtune_hold pump_enable fb vdd vss

* clock supply
xregulator vdd vdd_clk vss clock_regulator

* reference path
xreference ref ref_buf clk_logic vdd_clk vss ref_buffer
xbias bias vdd_clk vss dtc_bias
xquadrupler ref_buf ref_x4 qa qb bias ar0 ar1 ar2 ar3 ar4 ar5 ar6 ar7 ar8 ar9 ar10 ar11 ar12 ar13
+ ar14 ar15 ar16 ar17 ar18 ar19 ar20 ar21 ar22 af0 af1 af2 af3 af4 af5 af6 af7 af8 af9 af10 af11
+ af12 af13 af14 af15 af16 af17 af18 af19 af20 af21 af22 br0 br1 br2 br3 br4 br5 br6 br7 br8 br9
+ br10 br11 br12 br13 br14 br15 br16 br17 br18 br19 br20 br21 br22 bf0 bf1 bf2 bf3 bf4 bf5 bf6 bf7
+ bf8 bf9 bf10 bf11 bf12 bf13 bf14 bf15 bf16 bf17 bf18 bf19 bf20 bf21 bf22 vdd_clk vss quadrupler
xdetector ref_x4 qa qb sel0 sel1 clk_logic early bias d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13
+ d14 d15 d16 d17 d18 d19 d20 d21 d22 vdd_clk vdd vss period_detector

* phase detector and loop filter
* fb takes the pfd's reference input because the oscillator's gain is negative
xpfd fb ref_x4 up upb dn dnb guard_arm guard_clear guard_tripped pump_enable vdd_clk vss pfd
xpump up upb dn dnb vtune vdd vss charge_pump
xfilter vtune vctrl vtune_hold vdd vdd_vco vss loop_filter

* oscillator on its own rail
xvco_regulator vdd vdd_vco vco_reference vss vco_regulator
xoscillator vctrl b0 b1 b2 b3 b4 tankp tankn vdd_vco vco_reference vss vco
xcoil tankp tankn vdd_vco vss coil

* feedback divider
xprescaler tankp tankn div2p div2n div2qp div2qn vdd vss div2_cml
xdivider div2p div2n fb vdd vdd_clk vss div5

* output path
xoutput4 div2qp div2qn div4p div4n div4qp div4qn vdd vss div2_cml
xoutput8 div4p div4n div8p div8n div8qp div8qn vdd vss div2_cml
xdriver div8p div8n out_enable clk_out vdd_clk vss output_buffer

* wire estimates between blocks
cwire_ref_x4 ref_x4 vss 12f
cwire_fb fb vss 10f
cwire_vctrl vctrl vss 8f
cwire_clk_logic clk_logic vss 15f
cwire_ref_buf ref_buf vss 8f
.ends
