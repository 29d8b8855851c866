# detector_sampler design failures

## Sampler decided late against a low reference

The first StrongARM compared dtc_out with a 0.55 V reference through 2 um input devices and a
stack of three 3 um tail devices. With dtc_out low only the reference side conducted, and it did so
weakly, so a dtc_out edge arriving up to 90 ps after the sampling edge still won the decision and a
late decision took about 270 ps to resolve. The reference was raised to about 0.72 V and the input
pair and tail were widened, which moved the flip point to about 35 ps after the ref_x4 crossing and
brought a clear decision down to about 130 ps. The offset is common to the four periods and cancels.

## Start latch cleared too slowly

The start latch was first cleared only through a 0.3 um keeper, so start fell about 0.5 ns after the
sampling edge, and with the dtc input on it the clear could outlast the ref_x4 pulse. The sampler was
then precharged before the latch had flipped, start stayed high and the sampler fired again on the
next ref_x4 edge, which gave a wrong decision near the flip point. The reset pair was widened to 2 um,
the forward inverter of the latch was made weak so that the reset pair flips it at once, and the
keeper that pulls start low was widened to 0.5 um, so start now falls about 0.3 ns after the sampling
edge.

## Slow arming edge delayed the start edge

The arming pulse first came from two RC-delayed nodes, so armb fell over about 0.3 ns. The go
flip-flop is a true single-phase flip-flop and does not regenerate, so when ref_x4 fell while armb
was still falling, gob settled half way and the start edge came up to 60 ps late. Four of nine
start-edge placements read wrongly in the detector bench at typical. The pulse now starts on the
clk_logic edge itself through 2 um devices and armb carries 5 fF instead of 10 fF, so armb falls
in about 30 ps and the window in which a placement can catch it is that short.

## Sampling edge through the 100 ps ref_x4 edge

The transistor quadrupler delivers ref_x4 with 10 to 90 % edges of about 107 ps and a pulse of
0.47 ns, slower than the 25 ps edges the sampler was first sized for. Clocking the StrongARM tail
and precharge directly from ref_x4 left them fighting through the slow edge, so decisions came
after ref_x4 had fallen. Two inverters now buffer ref_x4 inside the block, the StrongARM takes the
second one and the start latch the first, and ref_x4 sees only the first inverter.

## Arming before the new select reaches the decode

With the arming pulse on the clk_logic edge, a ref_x4 falling edge that comes within about 0.3 ns
of clk_logic can meet armb already low while the select lines are still changing, so the go
flip-flop takes the state match of the previous select. The detector then measures the previous
select's period once after each change of select, and one start-edge placement in the detector
bench at typical read wrongly for that reason. An attempt to start the pulse 0.4 ns later, by
discharging armb into the falling edge of the resistor-loaded inverter, left armb at about 0.7 V
because that edge was too slow, and was withdrawn.

The select lines now change on the falling edge of clk_logic, and the arm comes about 1 ns after
the rising edge through a gate that conducts only while ref_x4 is high. The go flip-flop takes the
arm on the ref_x4 falling edge about 1.1 ns before the start edge, so a start edge placed up to
2 ns after clk_logic finds the arm too late in its first reference period and starts in the
second, up to 8.6 ns after the rising edge, which is after the next change of the select lines.
The sampler therefore holds its select in a transmission gate and an inverter for each line while
armed. In a deck of the period detector on the synthetic quadrupler cycle with a new select in
every logic cycle and start edges placed 0, 0.5, 1, 1.5 and 2 ns after clk_logic, each of the 20
measurements started on its own selected edge at typical and at fast.

## Arming window from a slow RC

The first arming window took clk_logic through a 73 kohm and 20 fF RC into the resistor-loaded
inverter. The RC node crossed mid-supply 1.37 ns after clk_logic, not the 0.92 ns that its nominal
time constant gives, and the inverter pair switched slowly on that ramp, so the window opened
2.47 ns after clk_logic at typical and the arm came 2.5 to 3.4 ns after it. The window's end, an
RC node that turned the bottom device off gradually, came 2.6 ns after the opening, longer than the
2.2 ns within which start can clear at fast before DPA, so the window could arm the latch a second
time. The RC is now 29 kohm, the inverter has a pmos, and a second pair of inverters squares the
window's end, so the window opens 1.07 ns after clk_logic and lasts 1.66 ns at typical (0.86 and
1.35 ns at fast, 1.28 and 1.96 ns at slow, in a deck of the sampler alone at each corner).

## Sampler regeneration too slow for the metastability target

The window script (benches/detector_window.py) drove the sampler with a synthetic dtc output edge at typical and the
quadrupler's edge rates. The resolution time grew from about 330 ps at 5 ps from the flip point to
about 470 ps at 0.35 ps, a regeneration time constant of about 50 ps, and within a span of about
1.1 ps around the flip point the decisions were not monotonic because the sampler had not resolved
when ref_x4 fell. The window is therefore about 1 ps against a target of 0.5 ps. The cause is the
small regenerative pair (2 um) against about 10 fF on each output and the three-device tail that
degenerates it. Wider regenerative devices and lighter output loads are the next step; this was not
done for lack of time.

## Resizing the regenerative pair for its load

The sampler alone on the synthetic quadrupler cycle at typical, with the arming window and select
hold above, resolved in 288, 342, 399 and 467 ps at 10, 3, 1 and 0.3 ps from the flip point, a
regeneration time constant of about 48 ps, and the window deck stopped in its fourth round because
the decisions within about 0.55 ps of the flip were not monotonic. With the regenerative nmos and
pmos doubled to 4 um and the start-reset pmos halved to 1 um the same offsets took 279, 346, 388
and 447 ps, about 47 ps. With the pair at 2 um and every other load on the two outputs halved (the
start-reset pmos, the precharge devices and the decision latch's pmos) the flip moved by about
4 ps and the time constant stayed between 40 and 55 ps, within what the flip's uncertainty allows.
Neither change went into the circuit. Near the flip both outputs fall together to about 0.54 V and
sit there, where the regenerative devices are barely on, so their own weak current sets the gain
and a wider pair adds as much capacitance as transconductance. A decision that takes longer than
the ref_x4 pulse, about 470 ps, is then cut by the precharge on ref_x4 falling. Precharging the
outputs while start is low instead, so that only a decision ends the evaluation, made it worse: the
same offsets took 299, 375 and 464 ps at 10, 3 and 1 ps, and the decisions at 0.1 and 0.3 ps from
the flip were still out of order. That change did not go in either.
