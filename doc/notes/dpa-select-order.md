# DPA select order

A decision for period i moves edge i, so it hands the correction of period i to period i minus 1. With select stepping 0, 1, 2, 3 each slot undid the slot before it, and the logic bench ended with period spreads of 280 to 640 ps and no convergence. Select therefore steps 3, 2, 1, 0, so each correction goes to the period that is read next.
