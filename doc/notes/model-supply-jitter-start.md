# Model: supply jitter read from the run's own start

The first model bench run at typical read the peak-to-peak time interval error of clk_out under
10 mV of ripple against a straight line through its own edges. It gave 3.06 ps at 1 MHz and less
at the higher frequencies, which is far more than the oscillator's 9.9 MHz/V of pushing can make
through the loop's error transfer at 1 MHz. The model starts at the lock voltage with the
feedback phase off by up to a period, and 3 us later the slow tail of that acquisition, set by the
filter zero near 0.6 MHz, still moves the edges by a few picoseconds over the 2 us record.

The bench now runs the same start without ripple and takes the ripple's share as the edge-for-edge
difference of the two runs, less its straight-line fit. The model is deterministic, so whatever
remains of the start cancels and only the supply's part is left.
