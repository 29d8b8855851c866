.subckt pfd ref fb up upb dn dnb guard_arm guard_clear guard_tripped pump_enable vdd_clk vss
* input buffers, identical for both inputs
xm1 ref_n ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; light input load
xm2 ref_n ref vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; balanced threshold
xm3 clock_ref ref_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives two flop gates
xm4 clock_ref ref_n vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives two flop gates
xm5 fb_n fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as xm1
xm6 fb_n fb vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xm2
xm7 clock_fb fb_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xm3
xm8 clock_fb fb_n vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as xm4

* up flop, true single phase with reset
xm9 precharge_up reset vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off during reset
xm10 sense_up clock_ref precharge_up vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharge while the clock is low
xm11 sense_up reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears the sense node
xm12 state_up sense_up vdd_clk vdd_clk sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; restores the idle state
xm13 state_up clock_ref stack_up vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; fast set on the rising edge
xm14 stack_up sense_up vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; fast set on the rising edge

* down flop, same as the up flop
xm15 precharge_dn reset vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xm9
xm16 sense_dn clock_fb precharge_dn vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xm10
xm17 sense_dn reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xm11
xm18 state_dn sense_dn vdd_clk vdd_clk sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same as xm12
xm19 state_dn clock_fb stack_dn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same as xm13
xm20 stack_dn sense_dn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same as xm14

* reset, a ramp from the bias current while both states are set
* The ramp drives the flops' reset gates with no gate between, so most of the reset pulse is the
* ramp time. Gate delays spread 1.8 times between fast and slow, the ramp only about 1.1 times.
xm21 reset state_up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, holds the ramp until both flops are clear
xm22 reset state_dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as xm21
xm23 ramp_stack state_up ramp_source vdd_clk sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; series pair, wide so that xm25 sets the slope
xm24 reset state_dn ramp_stack vdd_clk sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; series pair, wide so that xm25 sets the slope
xm25 ramp_source bias_p vdd_clk vdd_clk sg13_lv_pmos w=10.5u l=0.5u ng=3 ad=1.79p as=2.38p pd=12.2u ps=15.2u ; about 25 ua, so that up and dn overlap by about 215 ps

* missing-edge timer, a ramp from the bias current while either state is set
xm29 timer state_up timer_source vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charges while up is high
xm30 timer state_dn timer_source vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charges while down is high
xm62 timer_source bias_p vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 10 ua
xc2 timer vss cap_cmim w=2.6u l=2.6u ; about 10 ff, 1.9 ns to trip
xm31 timer state_up timer_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; fast discharge when idle
xm32 timer_stack state_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; fast discharge when idle

* bias, beta multiplier
* The current is the pair's weak-inversion gate voltage difference over xr3. It grows with
* temperature about as fast as xr3 and the ramp capacitance, so both ramps hold over the corners.
xm63 bias_p bias_p vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; narrow, above threshold, so the ramp sources mirror well
xm64 bias_n bias_p vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xm63
xm65 bias_n bias_n vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=44u ps=52u ; wide for weak inversion
xm66 bias_p bias_n degenerate vss sg13_lv_nmos w=320u l=0.5u ng=64 ad=54.4p as=56.1p pd=346u ps=352u ; eight units of xm65
xr3 degenerate vss vss rppd w=1u l=30u b=0 ; about 7.9 kohm, 10 ua
xm67 bias_p vdd_clk bias_n vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak start-up link
xc3 bias_p vdd_clk cap_cmim w=8u l=8u ; about 100 ff, holds the bias against the ramp switches

* trip latch, set by timer and arm, held by itself until clear
xm33 tripped_n timer set_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; set needs timer
xm34 set_stack guard_arm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; and arm
xm35 tripped_n guard_tripped vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds once tripped
xm36 hold_top timer vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; aoi pull-up
xm37 hold_top guard_arm vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; aoi pull-up
xm38 tripped_n guard_tripped hold_top vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; aoi pull-up
xm39 clear_stack guard_clear vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nor with clear
xm40 guard_tripped tripped_n clear_stack vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nor with clear
xm41 guard_tripped guard_clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clear wins
xm42 guard_tripped tripped_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor with clear

* pump off while tripped or not enabled
* One node forces the outputs off for either cause, so the pulse path is the same as with the
* guard alone. pump_enable comes from the logic at vdd, above vdd_clk, so its pmos is fully off.
xm80 tripped_bar guard_tripped vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; fast, the guard's time to tristate includes it
xm81 tripped_bar guard_tripped vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; balanced threshold
xm82 pump_off pump_enable off_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand, series pair
xm83 off_stack tripped_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand, series pair
xm84 pump_off pump_enable vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand, drives four gates
xm85 pump_off tripped_bar vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand, drives four gates quickly when tripped

* outputs, forced off while the pump is off
* Each pair of switch gates comes from a cross-coupled pair of gates, so the switch that turns on
* always leads the switch that turns off. Both steering edges then make before they break, the
* source drains never float, and the replica's two down switches are never both off.
xm43 up_set state_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nor with pump_off
xm44 up_set pump_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor with pump_off
xm45 up_stack pump_off vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair
xm46 up_set state_up up_stack vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair
xm47 up_set_n up_set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; ends the pulse on the idle side first
xm48 up_set_n up_set vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ends the pulse on the idle side first
xm49 upb up_set vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; main up switch on first
xm50 upb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds upb low while the idle switch is off
xm51 upb_stack up_set vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pair
xm52 upb up upb_stack vdd_clk sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; main off only once the idle switch is on
xm53 up up_set_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; idle up switch on first
xm54 up upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds up low while the main switch is off
xm55 up_stack_idle up_set_n vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pair
xm56 up upb up_stack_idle vdd_clk sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; idle off only once the main switch is on
xm57 dn_set state_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xm43
xm58 dn_set pump_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as xm44
xm59 dn_stack pump_off vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as xm45
xm60 dn_set state_dn dn_stack vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as xm46
xm68 dn_set_n dn_set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; starts the pulse on the main side
xm69 dn_set_n dn_set vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; starts the pulse on the main side
xm70 dn_set_late dn_set_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a stage later, as up_set_n is to up_set
xm71 dn_set_late dn_set_n vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a stage later, as up_set_n is to up_set
xm72 dn dn_set_n vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; main down switch on first, sized so that up and dn carry equal charge
xm73 dn dnb vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds dn high while the idle switch is off
xm74 dn dn_set_n dn_stack_main vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair
xm75 dn_stack_main dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; main off only once the idle switch is on
xm76 dnb dn_set_late vdd_clk vdd_clk sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; idle down switch on first
xm77 dnb dn vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds dnb high while the main switch is off
xm78 dnb dn_set_late dn_stack_idle vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair
xm79 dn_stack_idle dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; idle off only once the main switch is on

cwire_up up vss 5f ; wire
cwire_upb upb vss 5f ; wire
cwire_dn dn vss 5f ; wire
cwire_dnb dnb vss 5f ; wire
cwire_tripped guard_tripped vss 5f ; wire
cwire_off pump_off vss 5f ; wire
.ends
