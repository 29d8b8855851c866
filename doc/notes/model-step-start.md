# Model step: the fb offset lost by whole oscillator cycles

The loop bench runs the fitted model on the settling run's reference step and sets the model's
start phase so that its first fb edge after the release lies where the transistor run's does. Run
on the waveforms of a typical settling run at 45 % duty, the model's first fb edge came 324.7 ps
after its ref_x4 edge against 4.7 ps in the transistor run, and the bench stopped on its own check
of the start.

The needed shift was 320 ps, exactly two oscillator cycles. The testbench placed the first
oscillator edge at the next half cycle above the start phase and the dividers count from that
edge, so a start phase of -2.0 cycles gave the same edges as 0 and any whole part of the shift was
lost. The testbench now puts half cycle k at phase k / 2 with k from 1, so a negative start phase
holds the first edge back by its whole cycles too, and the bench moves fb later by the needed
shift modulo the fb period. The same waveforms then gave a start 4.7 ps after the edge, as in the
transistor run, and step_mismatch_pct of 27.3 %.

A model step that still cannot be made leaves step_mismatch_pct unprinted, so that its row fails
on its own while the settling run's figures stand.

In the whole run of commit 05f0787 the step still gave no value at tt 55 % and at slow. The model's
ref_x4 delays are measured per reference period from its rise, and at 55 % duty and at slow the D
edge made by the fall comes after the next rise (about 0.15 ns at tt 55 %, about 0.6 ns at slow), so
a period held the previous D edge and the edges were out of order or gave a negative path delay.
Each period is now counted from 0.75 ns after its rise, which lies beyond every late D edge and
short of every A edge (about 0.9 ns at fast at the least). Rerun on that whole run's waveforms,
the step gave 27.3 % at tt 55 % and 32.7 % at slow 45 %.
