# div5 counter at 3.6 GHz

The counter divided by 6 or 7 instead of 5 at 3.59 GHz at the slow corners. The node xa, the NAND input stage of the first flop, must charge through the clocked PMOS during the short low phase of the clock after xc falls, and it reached only 0.9 V, so the first flop missed a state. The feedback also took the complement of b from an inverter loaded by the retimer, which slowed it further. The NAND pull-up devices of the first flop were widened to 5 µm, the pull-down of xc to 2.5 µm, the feedback now uses the third flop's first-stage node xc instead of an inverter, and the retimer compares b with a fixed reference, so it loads no counter node but b. The counter was also shown to fail with clock edges slower than about 90 ps, which sets the input stage's drive.

With the tank stand-in at 0.425 V a side behind 150 ohm, the chain still failed at 3.59 GHz at the slow corner (f_max 3.56 GHz), because the counter clock was high for 60 % of the period and the low phase left too little time to charge xa. The NMOS of the clock inverter was widened from 7 to 9 µm, which lowers its trip point and brings the clock-high share to about 54 %. The counter then divides correctly up to about 3.63 GHz at the slow corner in a single-run check. A wider NMOS (11 µm) left too little high phase for the evaluation stages and failed again, so the usable window of this setting is narrow.
