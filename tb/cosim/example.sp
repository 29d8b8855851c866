dpa cosim example

* clocks on vdd_clk levels, clk_logic 0.2 ns after ref_buf rising
vref ref_buf 0 pulse(0 1.044 0 20p 20p 3.18n 6.4n)
vclk clk_logic 0 pulse(0 1.044 0.2n 20p 20p 6.38n 12.8n)
vrst rst_n 0 pwl(0 0 40n 0 40.02n 1.044)
ven enable 0 pwl(0 0 60n 0 60.02n 1.044)

* fake decisions, long for 300 ns and short for 300 ns, changing mid-cycle
vearly early 0 pulse(0 1.044 6.6n 20p 20p 300n 600n)

* dpa wrapper started in tracking at its preset codes
adpa_in [clk_logic ref_buf early rst_n enable] [dig_clk_logic dig_ref_buf dig_early dig_rst_n dig_enable] dpa_adc
.model dpa_adc adc_bridge(in_low=0.522 in_high=0.522 rise_delay=20p fall_delay=20p)
adpa [dig_clk_logic dig_ref_buf dig_early dig_rst_n dig_enable] [dig_sel1 dig_sel0 dig_d22 dig_d21 dig_d20 dig_d19 dig_d18 dig_d17 dig_d16 dig_d15 dig_d14 dig_d13 dig_d12 dig_d11 dig_d10 dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0 dig_ar22 dig_ar21 dig_ar20 dig_ar19 dig_ar18 dig_ar17 dig_ar16 dig_ar15 dig_ar14 dig_ar13 dig_ar12 dig_ar11 dig_ar10 dig_ar9 dig_ar8 dig_ar7 dig_ar6 dig_ar5 dig_ar4 dig_ar3 dig_ar2 dig_ar1 dig_ar0 dig_af22 dig_af21 dig_af20 dig_af19 dig_af18 dig_af17 dig_af16 dig_af15 dig_af14 dig_af13 dig_af12 dig_af11 dig_af10 dig_af9 dig_af8 dig_af7 dig_af6 dig_af5 dig_af4 dig_af3 dig_af2 dig_af1 dig_af0 dig_br22 dig_br21 dig_br20 dig_br19 dig_br18 dig_br17 dig_br16 dig_br15 dig_br14 dig_br13 dig_br12 dig_br11 dig_br10 dig_br9 dig_br8 dig_br7 dig_br6 dig_br5 dig_br4 dig_br3 dig_br2 dig_br1 dig_br0 dig_bf22 dig_bf21 dig_bf20 dig_bf19 dig_bf18 dig_bf17 dig_bf16 dig_bf15 dig_bf14 dig_bf13 dig_bf12 dig_bf11 dig_bf10 dig_bf9 dig_bf8 dig_bf7 dig_bf6 dig_bf5 dig_bf4 dig_bf3 dig_bf2 dig_bf1 dig_bf0 dig_converged dig_range_exhausted] dpa_logic
.model dpa_logic d_cosim simulation="ivlng" sim_args=["build/cosim/dpa_cosim_example.vvp"] delay=20p
adpa_out [dig_sel1 dig_sel0 dig_d22 dig_d21 dig_d20 dig_d19 dig_d18 dig_d17 dig_d16 dig_d15 dig_d14 dig_d13 dig_d12 dig_d11 dig_d10 dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0 dig_ar22 dig_ar21 dig_ar20 dig_ar19 dig_ar18 dig_ar17 dig_ar16 dig_ar15 dig_ar14 dig_ar13 dig_ar12 dig_ar11 dig_ar10 dig_ar9 dig_ar8 dig_ar7 dig_ar6 dig_ar5 dig_ar4 dig_ar3 dig_ar2 dig_ar1 dig_ar0 dig_af22 dig_af21 dig_af20 dig_af19 dig_af18 dig_af17 dig_af16 dig_af15 dig_af14 dig_af13 dig_af12 dig_af11 dig_af10 dig_af9 dig_af8 dig_af7 dig_af6 dig_af5 dig_af4 dig_af3 dig_af2 dig_af1 dig_af0 dig_br22 dig_br21 dig_br20 dig_br19 dig_br18 dig_br17 dig_br16 dig_br15 dig_br14 dig_br13 dig_br12 dig_br11 dig_br10 dig_br9 dig_br8 dig_br7 dig_br6 dig_br5 dig_br4 dig_br3 dig_br2 dig_br1 dig_br0 dig_bf22 dig_bf21 dig_bf20 dig_bf19 dig_bf18 dig_bf17 dig_bf16 dig_bf15 dig_bf14 dig_bf13 dig_bf12 dig_bf11 dig_bf10 dig_bf9 dig_bf8 dig_bf7 dig_bf6 dig_bf5 dig_bf4 dig_bf3 dig_bf2 dig_bf1 dig_bf0 dig_converged dig_range_exhausted] [sel1 sel0 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ar22 ar21 ar20 ar19 ar18 ar17 ar16 ar15 ar14 ar13 ar12 ar11 ar10 ar9 ar8 ar7 ar6 ar5 ar4 ar3 ar2 ar1 ar0 af22 af21 af20 af19 af18 af17 af16 af15 af14 af13 af12 af11 af10 af9 af8 af7 af6 af5 af4 af3 af2 af1 af0 br22 br21 br20 br19 br18 br17 br16 br15 br14 br13 br12 br11 br10 br9 br8 br7 br6 br5 br4 br3 br2 br1 br0 bf22 bf21 bf20 bf19 bf18 bf17 bf16 bf15 bf14 bf13 bf12 bf11 bf10 bf9 bf8 bf7 bf6 bf5 bf4 bf3 bf2 bf1 bf0 converged range_exhausted] dpa_dac
.model dpa_dac dac_bridge(out_low=0 out_high=1.044 out_undef=0.522 t_rise=20p t_fall=20p)

* loads and decoded codes
car0 ar0 0 2f
car8 ar8 0 2f
cbf0 bf0 0 2f
cbf8 bf8 0 2f
cd0 d0 0 2f
cd8 d8 0 2f
csel0 sel0 0 2f
csel1 sel1 0 2f
bar_code ar_code 0 v=(1*v(ar0) + 2*v(ar1) + 4*v(ar2) + 8*v(ar3) + 16*v(ar4) + 32*v(ar5) + 64*v(ar6) + 128*v(ar7) + 256*(v(ar8) + v(ar9) + v(ar10) + v(ar11) + v(ar12) + v(ar13) + v(ar14) + v(ar15) + v(ar16) + v(ar17) + v(ar18) + v(ar19) + v(ar20) + v(ar21) + v(ar22)))/1.044
bbf_code bf_code 0 v=(1*v(bf0) + 2*v(bf1) + 4*v(bf2) + 8*v(bf3) + 16*v(bf4) + 32*v(bf5) + 64*v(bf6) + 128*v(bf7) + 256*(v(bf8) + v(bf9) + v(bf10) + v(bf11) + v(bf12) + v(bf13) + v(bf14) + v(bf15) + v(bf16) + v(bf17) + v(bf18) + v(bf19) + v(bf20) + v(bf21) + v(bf22)))/1.044
bd_code d_code 0 v=(1*v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7) + 256*(v(d8) + v(d9) + v(d10) + v(d11) + v(d12) + v(d13) + v(d14) + v(d15) + v(d16) + v(d17) + v(d18) + v(d19) + v(d20) + v(d21) + v(d22)))/1.044

.control
set num_threads=1
tran 20p 1u
meas tran select_start find v(sel0) at=70n
meas tran converged_start find v(converged) at=70n
meas tran a_rise_start find v(ar_code) at=70n
meas tran a_rise_mid find v(ar_code) at=500n
meas tran a_rise_end find v(ar_code) at=1u
meas tran b_fall_start find v(bf_code) at=70n
meas tran b_fall_end find v(bf_code) at=1u
meas tran detector_start find v(d_code) at=70n
meas tran detector_end find v(d_code) at=1u
.endc
.end
