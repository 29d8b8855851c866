# dtc: ramp current kicks on the bias line

The first dtc switched its ramp current on and off with series switches, so the drain of the current source swung by about 0.9 V at every ramp start and end. Through the gate capacitance of the source this moved the shared bias line by up to 12 mV, and the delay of a ramp then depended on the codes of the ramps before it by several picoseconds. The current now never stops. Two switches whose gates sit at ground while on steer it into the ramp of the next edge, so they act as cascodes and hold the source drain near 0.67 V, and the idle ramp carries the current to ground through its reset device. The steering follows the latch from one inverter later than the latch node, so the second switch closes before the first opens, and a small switch driven by the threshold inverter takes the current as soon as a ramp crosses. Each dtc also filters the bias through 5 kohm and a 3 pF gate capacitance, which keeps what is left of a kick away from the other dtcs. A delay still follows the lengths of the previous ramps by about 0.8 ps for a 1,000-step jump, decaying within two cycles, so the bench repeats a code reached by a long jump before it measures the step above it.
