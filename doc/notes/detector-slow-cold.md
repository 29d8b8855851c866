# Detector bench at slow and cold

The first run at ss, 1.14 V and -40 C with wcs passives and 45 % duty stopped on its own
measurement. The transistor quadrupler record at the register defaults ended 0.13 ns after a
ref_x4 rising edge began, and the edge measurement failed on that last edge because it had not yet
reached 90 %. An edge that the record's start or end cuts, within the 1 ns that the measurement
accepts for an edge, is now left out, and a runt elsewhere still fails.

The rerun reached the read before DPA and stopped there. The replayed periods were 1468, 1374, 1465
and 2093 ps and the readings 561, 477, 555 and 493, so the longest period was read as one of the
shortest. In one logic cycle of the search for the first period, start rose on the ref_x4 edge at
1.69 ns after clk_logic and the sampler was clocked by the next one at 3.16 ns, but its decision
cleared start only at 4.63 ns, 1.47 ns later. That search step put the dtc output close to the sampling edge, and at slow and cold the
regenerative pair resolves that slowly. The ref_x4 edge at 4.54 ns then found start still high and
the go flip-flop set, so start fired a second time, and the bench stops on a logic cycle with two
measurements. This is the sampler's slow regeneration, listed as detector_metastability, much
worse at this crossing, and it is listed as unmet. The read after DPA was not reached.

At 55 % duty the bench stopped on the same check in the read before DPA. The periods were 1452.9,
2026.9, 1477.4 and 1442.8 ps and the readings 546, 509, 570 and 537, so the longest period was
again read as one of the shortest. That run was not traced further.
