.subckt period_detector ref_x4 qa qb sel0 sel1 clk_logic early bias d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 vdd_clk vdd vss

* latch, sampler and retiming
xsampler ref_x4 qa qb sel0 sel1 clk_logic start dtc_out early vdd_clk vdd vss detector_sampler

* detector dtc, the return edge at code 0
xdtc start dtc_out bias d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20
+ d21 d22 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vdd_clk vss dtc

cwire_dtc_out dtc_out vss 3f $ wire
.ends
