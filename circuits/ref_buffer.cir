.subckt ref_buffer ref ref_buf clk_logic vdd_clk vss

* threshold inverter
xp1 refb ref vdd_clk vdd_clk sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u   ; three times xn1 puts the threshold near 0.55 v, close to the pad's 50 % level
xn1 refb ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; short pull-down keeps the input load small

* output driver
xp2 ref_buf refb vdd_clk vdd_clk sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u   ; w for sharp edges into the two dtc inputs
xn2 ref_buf refb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; half of xp2 for equal edges
cwire_ref ref_buf vss 15f   ; wire

* divider clock, kept off ref_buf
xp3 clock refb vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; small, loads refb lightly
xn3 clock refb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of xp3

* true single-phase toggle flip-flop, q bar fed back as data
xp4 first qbar vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; minimum size, the flip-flop toggles at 156 mhz
xp5 hold clock first vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; minimum size
xn5 hold qbar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; narrow so that the first stage settles while the clock is low
xp6 second clock vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; minimum size
xn6 second hold middle vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; minimum size
xn7 middle clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; minimum size
xp8 qbar second vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; minimum size
xn8 qbar clock lower vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; minimum size
xn9 lower second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; minimum size

* logic clock driver
xp10 clk_logic qbar vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; drives the logic clock tree input
xn10 clk_logic qbar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; half of xp10
cwire_logic clk_logic vss 20f   ; wire

.ends ref_buffer
