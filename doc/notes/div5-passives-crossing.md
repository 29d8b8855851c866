# div5 speed with slow transistors and bcs passives

At ss and 1.14 V with bcs passives the div5 bench printed 3.59375 GHz, from its 125 C run, against
3.594 GHz. The bench bisects in steps of 31.25 MHz, and the chain divided at 3.59375 GHz and
failed at 3.625 GHz, so the figure is the grid point just below the limit. The same toggle check
run alone on that crossing's netlist at 125 C divided at 3.594 and at 3.609 GHz (0.72 CPU-minutes),
so the divider meets the specification's speed there with less than 31 MHz to spare. The bench's
grid was left as it is, because a finer one changes the figure at every CI corner, and the row is
listed as missed by the bench at this crossing.
