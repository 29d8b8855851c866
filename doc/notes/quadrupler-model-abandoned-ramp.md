# Quadrupler model: an abandoned ramp could end early

The dtc model starts a ramp at each input edge and abandons it when the input moves again
before the ramp ends. Each ramp was a forked process that compared the latest ramp number with
its own, but its own number sat in a static variable of the always block, so a later edge
overwrote it and an abandoned ramp still set the output when its delay ran out. This was found
by reading the model after the same fault in the pfd model's guard (see the note on the pfd
model's guard pulse), not in a run. No bench drives a dtc with an input pulse shorter than its
delay, and a count on the slow part of the logic bench found no abandoned ramp, so no figure
moved.

The ramp's number now arrives by a delayed assignment, as the quadrupler's ref_x4 pulses do, and
the output follows the input only if no later edge has come. The model's cold start of the logic
top gave 29.3412 us before and after the change.
