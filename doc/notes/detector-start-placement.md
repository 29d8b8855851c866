# Detector: one start-edge placement moves the decision by about two steps

In the detector bench at typical and 45 % duty, with every replay deck at trtol 1, eight of the
nine start-edge placements read correctly and one did not. With T0 started 2.0 ns after the
clk_logic edge, code 1139, two steps below the reading of 1141, was decided late. The dtc output
crossed mid-level 141.4 ps after the sampling edge there, while in every other cycle of the same
deck the sampler decided early up to about 143.5 ps. The effective flip point at that placement
therefore lies about 2 ps, or between two and three steps, earlier than at the others. The same
case read early in the deck run at trtol 7, where its crossing came at 139.6 ps. The placement
is the first cycle after the select returns from 3 to 0, but the start came from the T0 edge,
so it is not the hazard under "Arming before the new select reaches the decode" in
detector_sampler design failures. The cause has not been
found. In the IP each period starts at a fixed time after clk_logic, so a shift of this kind
would appear as a reading error of the period whose start falls there at some corner and duty.

With the select lines changing on the falling edge of clk_logic, the arm about 1 ns after the
rising edge through the ref_x4 gate and the select held while armed, all nine placements read
correctly at typical, slow and fast and both duties (`signoff sim` of the detector bench at
commit 505b606, schematic). Whether the shift above is gone or only moved away from the placements
was not traced.
