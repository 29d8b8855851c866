# DPA co-simulation wrapper

dpa_cosim runs the dpa logic with its line decoders (dpa, edge_codes, dtc_code) inside ngspice through the d_cosim model and Icarus Verilog (simulation="ivlng"). It lets transistor benches of the quadrupler and the period detector close the DPA loop with the product RTL.

## Ports

The Icarus bridge of d_cosim carries at most 32 bits a port and takes ports in declaration order, most significant bit first. The deck therefore sees one vector of 5 inputs and one vector of 119 outputs in the order below.

| Port | Bits | Nets in the deck, in order |
|---|---|---|
| in | 5 | clk_logic, ref_buf, early, rst_n, enable |
| select | 2 | sel1, sel0 |
| d | 23 | d22 .. d0 (detector dtc rise code) |
| ar | 23 | ar22 .. ar0 (dtc_a rise code) |
| af | 23 | af22 .. af0 (dtc_a fall code) |
| br | 23 | br22 .. br0 (dtc_b rise code) |
| bf | 23 | bf22 .. bf0 (dtc_b fall code) |
| status | 2 | converged, range_exhausted |

Line k of a code is binary weight 2^k for k from 0 to 7 and a unary cell of 256 steps for k from 8 to 22, in thermometer order. The fall and detector lines change right after clk_logic rises, and the rise lines change on ref_buf falling. The early input is sampled at clk_logic rising and must be the decision on the select and detector code that the logic set at the previous clk_logic edge.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| PRESET_A_RISE, PRESET_B_RISE, PRESET_A_FALL, PRESET_B_FALL | 220, 1640, 220, 1640 | edge codes at reset and while enable is low |
| PRESET_DETECTOR | 1600 | detector code at reset and while enable is low |
| PRESET_TRACKING | 0 | 1 starts tracking at the preset codes, at the finest gear and converged, without the start read |
| CYCLES_PER_SELECT | 16 | decisions for each select in tracking |
| FINE_GEAR | 5 | finest gear, a gain of 63/256 step a decision |
| RATIO | 217 | ratio r of the start read, 8 fractional bits (0.848) |
| MEAN_ADDEND | 560 | steps K of the start read, which sets the mean edge code to r times the mean read plus K |

Parameters are set when the wrapper is compiled, for example

    iverilog -g2012 -o build/cosim/dpa.vvp -Pdpa_cosim.PRESET_TRACKING=1 \
        -Pdpa_cosim.PRESET_A_RISE=700 tb/cosim/dpa_cosim.sv rtl/dpa.sv rtl/edge_codes.sv rtl/dtc_code.sv

benches/dpa_cosim.py gives this command (build_command, build) and the deck text (spice).

## Deck

Each analog input passes an adc_bridge with its threshold at half the clock level, the d_cosim instance runs the .vvp file, and dac_bridge models drive the code lines from 0 to the level of the receiving block (vdd_clk). Every XSPICE delay is given explicitly, because the defaults are 1 ns.

    aq_dpa_in [clk_logic q_ref_buf q_early q_rst_n q_enable] [q_dig_clk_logic ... q_dig_enable] q_dpa_adc
    .model q_dpa_adc adc_bridge(in_low=0.522 in_high=0.522 rise_delay=20p fall_delay=20p)
    aq_dpa [q_dig_clk_logic ... q_dig_enable] [q_dig_sel1 q_dig_sel0 q_dig_d22 ... q_dig_range_exhausted] q_dpa_logic
    .model q_dpa_logic d_cosim simulation="ivlng" sim_args=["/path/build/cosim/dpa.vvp"] delay=20p
    aq_dpa_out [q_dig_sel1 ... q_dig_range_exhausted] [q_sel1 ... q_range_exhausted] q_dpa_dac
    .model q_dpa_dac dac_bridge(out_low=0 out_high=1.044 out_undef=0.522 t_rise=20p t_fall=20p)

The ellipses stand for the full net lists that spice() writes. A deck whose .vvp file cannot be opened prints only a note and runs on with every output at 0, so benches pass the ngspice log through check_log().

## Example

`make dpa-cosim-example` (rules in tb/logic.mk) compiles the wrapper with PRESET_TRACKING=1 and runs tb/cosim/example.sp from the project root. The deck drives the clocks at 1.044 V, releases rst_n at 40 ns and enable at 60 ns, and feeds a fake early that is high for 300 ns and low for 300 ns. It prints select, converged and the decoded a_rise, b_fall and detector codes at 70 ns, 500 ns and 1 us, which show the codes moving. One run takes about 15 s.
