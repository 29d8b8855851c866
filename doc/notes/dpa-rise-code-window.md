# DPA rise code window

The rise lines are retimed on ref_buf falling, which is 2.88 ns after ref rising at 45 % duty. In the logic bench model at the slow corner the B rise ramp of the first default codes (1000 and 2775) ran until 3.06 ns, and the bench counted a change of br during the ramp on every cycle. Because the mean edge code never changes, the default codes must keep edge B ahead of ref_buf falling at the slow corner and edge A above code 0 at the fast corner at 45 % duty. With the model's offsets this leaves a mean code of about 1550 to 1640, and the defaults were moved to 720 and 2470 (mean 1595). The window depends on the dtc's offset and step at the corners, so the register defaults must be checked again against the measured dtc.
