.subckt dtc in out bias r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20
+ r21 r22 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 vdd_clk
+ vss

* input inverter
xm1 inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on the input
xm2 inb in vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos

* ramp resets, high while a ramp is idle
xm3 gr in gr1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two-high stack into the reset gate
xm4 gr1 qb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xm3
xm5 gr in vdd_clk vdd_clk sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ raises the reset gate quickly after the output edge
xm6 gr qb vdd_clk vdd_clk sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ as xm5
xm7 gf inb gf1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xm3
xm8 gf1 q vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xm3
xm9 gf inb vdd_clk vdd_clk sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ as xm5
xm10 gf q vdd_clk vdd_clk sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ as xm5
xm11 ramp_r gr vss vss sg13_lv_nmos w=56u l=0.13u ng=8 ad=9.52p as=11.9p pd=30.72u ps=38.4u $ discharges 3.4 pf within 0.35 ns and sinks the idle current
xm12 ramp_f gf vss vss sg13_lv_nmos w=56u l=0.13u ng=8 ad=9.52p as=11.9p pd=30.72u ps=38.4u $ as xm11

* steering, so the current always flows into the ramp of the next edge
xm13 steer_r qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the switch gate after qb, so the other switch is on first
xm14 steer_r qb vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm13
xm15 steer_f q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm13
xm16 steer_f q vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm13

* local bias filter, so that a kick from this ramp neither reaches the other dtcs nor
* stays behind for the next edge
xr1 bias bias_local vss rppd w=0.5u l=10u $ isolation
xm34 vdd_clk bias_local vdd_clk vdd_clk sg13_lv_pmos w=40u l=6u ng=4 ad=6.8p as=10.2p pd=21.36u ps=32.04u $ gate cap to vdd_clk, filter corner near 8 mhz

* ramp current; each switch is a cascode with its gate at ground, so src stays put
xm17 src bias_local vdd_clk vdd_clk sg13_lv_pmos w=96u l=1u ng=12 ad=16.32p as=19.04p pd=52.08u ps=60.76u $ 12 fingers of the master in dtc_bias, long and wide to stay saturated
xm18 ramp_r steer_r src vdd_clk sg13_lv_pmos w=32u l=0.13u ng=4 ad=5.44p as=8.16p pd=17.36u ps=26.04u $ saturated up to the threshold
xm19 ramp_f steer_f src vdd_clk sg13_lv_pmos w=32u l=0.13u ng=4 ad=5.44p as=8.16p pd=17.36u ps=26.04u $ as xm18
xm35 ramp_f set_b src vdd_clk sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u $ takes the current as soon as the rising ramp crosses
xm36 ramp_r reset_b src vdd_clk sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u $ as xm35 for the falling ramp

* threshold inverters, copied in dtc_bias
xm20 set_b ramp_r vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sets the threshold with xm21
xm21 set_b ramp_r vdd_clk vdd_clk sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as xm20
xm22 reset_b ramp_f vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ as xm20
xm23 reset_b ramp_f vdd_clk vdd_clk sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as xm21

* set-reset latch
xm24 q set_b q1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two-high stack into 15 ff
xm25 q1 qb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xm24
xm26 q set_b vdd_clk vdd_clk sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xm24
xm27 q qb vdd_clk vdd_clk sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xm24
xm28 qb reset_b qb1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xm24
xm29 qb1 q vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xm24
xm30 qb reset_b vdd_clk vdd_clk sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xm24
xm31 qb q vdd_clk vdd_clk sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xm24

* output driver
xm32 out qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 30 ff of xor input and wire in 30 ps
xm33 out qb vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the nmos

* rising-edge bank, thermometer above eight binary cells
xcr0 ramp_r br0 cap_cmim w=1.4342u l=1.4342u $ 1 step, with the cap below in series when off
xsr0 br0 vss cap_cmim w=2.4405u l=2.4405u $ sets the off-state series cap
xmr0 br0 r0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest switch
xcr1 ramp_r br1 cap_cmim w=1.4342u l=1.4342u $ 2 steps, with the cap below in series when off
xsr1 br1 vss cap_cmim w=1.4737u l=1.4737u $ sets the off-state series cap
xmr1 br1 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest switch
xcr2 ramp_r br2 cap_cmim w=1.4241u l=1.4241u $ 4 steps
xmr2 br2 r2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest switch
xcr3 ramp_r br3 cap_cmim w=2.0187u l=2.0187u $ 8 steps
xmr3 br3 r3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest switch
xcr4 ramp_r br4 cap_cmim w=2.8881u l=2.8881u $ 16 steps
xmr4 br4 r4 vss vss sg13_lv_nmos w=0.2006u l=0.13u ng=1 ad=0.0682p as=0.0682p pd=1.0813u ps=1.0813u $ switch width in proportion to its cap
xcr5 ramp_r br5 cap_cmim w=1.664u l=10.0776u $ 32 steps
xmr5 br5 r5 vss vss sg13_lv_nmos w=0.4012u l=0.13u ng=1 ad=0.1364p as=0.1364p pd=1.4825u ps=1.4825u $ switch width in proportion to its cap
xcr6 ramp_r br6 cap_cmim w=1.5278u l=21.9002u $ 64 steps
xmr6 br6 r6 vss vss sg13_lv_nmos w=0.8025u l=0.13u ng=1 ad=0.2729p as=0.2729p pd=2.285u ps=2.285u $ switch width in proportion to its cap
xcr7 ramp_r br7 cap_cmim w=1.4747u l=45.2557u $ 128 steps
xmr7 br7 r7 vss vss sg13_lv_nmos w=1.605u l=0.13u ng=1 ad=0.5457p as=0.5457p pd=3.89u ps=3.89u $ switch width in proportion to its cap
xcr8 ramp_r br8 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr8 br8 r8 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr9 ramp_r br9 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr9 br9 r9 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr10 ramp_r br10 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr10 br10 r10 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr11 ramp_r br11 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr11 br11 r11 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr12 ramp_r br12 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr12 br12 r12 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr13 ramp_r br13 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr13 br13 r13 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr14 ramp_r br14 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr14 br14 r14 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr15 ramp_r br15 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr15 br15 r15 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr16 ramp_r br16 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr16 br16 r16 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr17 ramp_r br17 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr17 br17 r17 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr18 ramp_r br18 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr18 br18 r18 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr19 ramp_r br19 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr19 br19 r19 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr20 ramp_r br20 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr20 br20 r20 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr21 ramp_r br21 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr21 br21 r21 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcr22 ramp_r br22 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmr22 br22 r22 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap

* falling-edge bank
xcf0 ramp_f bf0 cap_cmim w=1.4342u l=1.4342u $ 1 step, with the cap below in series when off
xsf0 bf0 vss cap_cmim w=2.4405u l=2.4405u $ sets the off-state series cap
xmf0 bf0 f0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest switch
xcf1 ramp_f bf1 cap_cmim w=1.4342u l=1.4342u $ 2 steps, with the cap below in series when off
xsf1 bf1 vss cap_cmim w=1.4737u l=1.4737u $ sets the off-state series cap
xmf1 bf1 f1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest switch
xcf2 ramp_f bf2 cap_cmim w=1.4241u l=1.4241u $ 4 steps
xmf2 bf2 f2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest switch
xcf3 ramp_f bf3 cap_cmim w=2.0187u l=2.0187u $ 8 steps
xmf3 bf3 f3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest switch
xcf4 ramp_f bf4 cap_cmim w=2.8881u l=2.8881u $ 16 steps
xmf4 bf4 f4 vss vss sg13_lv_nmos w=0.2006u l=0.13u ng=1 ad=0.0682p as=0.0682p pd=1.0813u ps=1.0813u $ switch width in proportion to its cap
xcf5 ramp_f bf5 cap_cmim w=1.664u l=10.0776u $ 32 steps
xmf5 bf5 f5 vss vss sg13_lv_nmos w=0.4012u l=0.13u ng=1 ad=0.1364p as=0.1364p pd=1.4825u ps=1.4825u $ switch width in proportion to its cap
xcf6 ramp_f bf6 cap_cmim w=1.5278u l=21.9002u $ 64 steps
xmf6 bf6 f6 vss vss sg13_lv_nmos w=0.8025u l=0.13u ng=1 ad=0.2729p as=0.2729p pd=2.285u ps=2.285u $ switch width in proportion to its cap
xcf7 ramp_f bf7 cap_cmim w=1.4747u l=45.2557u $ 128 steps
xmf7 bf7 f7 vss vss sg13_lv_nmos w=1.605u l=0.13u ng=1 ad=0.5457p as=0.5457p pd=3.89u ps=3.89u $ switch width in proportion to its cap
xcf8 ramp_f bf8 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf8 bf8 f8 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf9 ramp_f bf9 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf9 bf9 f9 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf10 ramp_f bf10 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf10 bf10 f10 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf11 ramp_f bf11 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf11 bf11 f11 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf12 ramp_f bf12 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf12 bf12 f12 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf13 ramp_f bf13 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf13 bf13 f13 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf14 ramp_f bf14 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf14 bf14 f14 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf15 ramp_f bf15 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf15 bf15 f15 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf16 ramp_f bf16 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf16 bf16 f16 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf17 ramp_f bf17 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf17 bf17 f17 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf18 ramp_f bf18 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf18 bf18 f18 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf19 ramp_f bf19 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf19 bf19 f19 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf20 ramp_f bf20 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf20 bf20 f20 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf21 ramp_f bf21 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf21 bf21 f21 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap
xcf22 ramp_f bf22 cap_cmim w=1.4507u l=91.9745u $ unary cell, 256 steps
xmf22 bf22 f22 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ switch width in proportion to its cap

c1 ramp_r vss 4f $ wire
c2 ramp_f vss 4f $ wire
c3 out vss 3f $ wire
c4 bias vss 5f $ wire
.ends
