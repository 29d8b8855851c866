# dtc: operating point of the output latch

When the supply needs source stepping to reach an operating point, the dtc can settle with its latch midway (q and qb near 0.5 V). The falling ramp then sits at the threshold with its reset half on, which is a valid but unstable solution. The first input edge ends it, but the current source starts at about a third of its current and the bias filter takes about 50 ns to recover, which spoils the first few delays. A deck that needs the first edges gives the latch an initial condition, `.ic v(xdut.q)=0 v(xdut.qb)=...` for an input that starts low, as benches/dtc.py does. Two circuit remedies were tried without success, a weaker pull-up on q and a node hint (.nodeset), which source stepping ignores.
