# div5 fb swing on vdd_clk

The first fb stage was an AC-coupled inverter on vdd_clk self-biased at its trip point. At slow-cold (vdd_clk about 0.99 V, thresholds about 0.6 V) it swung only from 0.38 to 0.64 V at 625 MHz. It was replaced by a common-source NMOS with an rppd load on vdd_clk, biased from the bias diode, followed by an inverter, which gives full swing on vdd_clk at every corner.
