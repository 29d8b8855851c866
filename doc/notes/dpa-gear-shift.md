# DPA gear shift

Select 1 starts its period at edge B, which falls before the rise codes are retimed on ref_buf falling, so its decisions see the B code of the cycle before and its loop has two cycles of latency. With a gear-up after two equal decisions, that loop alternated between gearing up and down and never reached the fine gear. A gear-up now needs at least three equal decisions, and more at the finer gears, where an integer code crosses only every few decisions. A second attempt passed the coarsest gear of each slot on to the next slot, which kept the coarse gears circulating for microseconds. The slot that ends now sets the gear of the next slot from the sum of its own corrections, which that period has received, and convergence takes 1.9 to 2.4 us in the logic bench.
