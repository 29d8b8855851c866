# div5 clock conversion at the slow corners

An AC-coupled inverter self-biased at its trip point could not turn the 0.5 V div2 swing into a full-swing counter clock at 3.6 GHz at the slow corners. At the trip point both devices run near threshold (about 0.6 V at ss and -40 °C), and a small-signal run showed a gain below one at 3.6 GHz even at typical. The input stage is now a common-source NMOS with an rppd load, biased from the retimer's bias diode, whose output swings about 0.8 V. That swing drives a push-pull stage whose NMOS gate is biased from the same diode and whose PMOS gate is self-biased, followed by the clock inverter, which gives 35 to 45 ps clock edges at the slow corners.
