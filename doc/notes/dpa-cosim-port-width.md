# DPA co-simulation port width

The first d_cosim wrapper had one output vector of 119 bits. The Icarus bridge of d_cosim keeps one 32-bit value for each port, and ngspice stopped advancing at the first rise-code update after reset. A 46-bit test port hung in the same way as soon as more than 14 of its bits changed together. The wrapper now has one input vector and seven output ports of at most 23 bits. The bridge takes ports in declaration order, so the ngspice net order is the same concatenation, and a unit test fails if a port grows past 32 bits. A deck whose .vvp file is missing only prints a note and runs on with the outputs at 0, so check_log in benches/dpa_cosim.py raises on that note.
