# Charge pump supply ripple

The budget allows the pump current to move by 0.1 % of I_cp for 10 mV of vdd ripple between 1 and 20 MHz. The pfd_cp bench holds vtune at 0.6 V, puts 10 mV on vdd at 1, 5 and 20 MHz, and reads the peak change of the down current alone and of the net current with up and down both on.

In the first design the beta-multiplier bias passed about a tenth of the ripple to nbias (1.2 mV for 10 mV at 5 MHz at typical), because its start-up link and the drain of its four-unit device follow vdd, and the down current moved by 1.4 % of I_cp. In the first attempt the down sources and the amplifier's NMOS tail take their gate through a 200 kohm and 10 pF low-pass with its corner near 80 kHz, which brought the down current under 0.1 % at every corner.

The net current then moved by 3.5 % at 20 MHz at slow because the replica loop rang near that frequency. In the second attempt the loop was made stable (see the note on the replica amplifier), and the net current now moves by 0.10 % at typical, 0.06 % at fast and 0.19 % at slow, the slow figure at 20 MHz where the replica loop no longer corrects the up source. In the third attempt the up sources were drawn at 1 um instead of 0.5 um to raise their output resistance, and the slow 20 MHz figure grew to 0.25 %, so that change was not kept. The slow corner therefore misses the 0.1 % line by about a factor of two at 20 MHz, while 1 and 5 MHz stay under 0.07 %.
