# Lock detector with a dead pump on an exact band

The logic bench's pump-dead case on the typical fit of the closed-loop model reports lock. That fit puts band 16 at exactly 6.25 GHz at mid-window, band search keeps it, and with the pump dead vtune stays at mid-window, so every 128-cycle window counts 256 and the accumulated count error never moves. The lock detector counts cycles and nothing else, so it can't tell this loop from a locked one, and clk_out is enabled. No phase slips either, so clk_out is on frequency, but the loop is not closed.

The same case on the slow fit, whose nearest band sits 18 MHz above the target, accumulates 9 counts in twelve windows, never reports lock and ends in alarm. The typical case stays in the bench as a listed miss. Telling a dead pump on an exact band apart needs a phase observation, such as the PFD's up and down widths, which the logic does not receive.
