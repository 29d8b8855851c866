# Oscillator pushing

The first oscillator pushed 44 MHz/V at tt, against a budget of 5 MHz/V. Its constant-gm reference fed the tail, a resistor-loaded bank off-state bias and a 0.19 V varactor channel bias, and all three followed vdd because the reference current moved about 50 % per volt. With the channel bias replaced by a fixed source in a test deck the figure fell to 5 MHz/V, so the channel bias was the main path.

In the second attempt the varactor channel was returned to ground, and a minimum-length varactor, whose threshold is the highest in the kit, kept the tuning curve near the window. Pushing was then 37 MHz/V. An ideal tail current brought it to 7 MHz/V and a fixed bank bias to 0.4 MHz/V, which showed that the tail current reached the frequency through the swing and the varactor's mean capacitance.

In the third attempt the bank off-state bias was taken from the filtered reference diode and the reference and tail were drawn at 1 um. Pushing was 31 MHz/V, because the kit's devices keep an output conductance near 35 % per volt up to 2 um length, so longer devices did not help. A cascoded tail and AC-coupled core gates were also tried in test decks and dropped, because at 1.14 V the slow corner leaves no headroom for them.

In the fourth attempt an amplifier holds both mirror drains of the reference at the same voltage, which cut the reference's supply sensitivity to about 0.4 % per 0.12 V. A wider core pair and tail keep the tail out of triode. The remaining path is the tail's own output conductance, and its effect on frequency changes sign near 0.8 V of differential swing. The silicide degeneration resistor sets the current for that swing at tt, where the bench reads 0.4 MHz/V. At slow the same resistor gives 0.56 V of swing and 26 MHz/V, and at fast 1.11 V and 23 MHz/V, because its spread and its temperature coefficient move the current with the corner.

A degeneration resistor of about 40 % silicide and 60 % polysilicon held the reference current within 5 % over the three corners. In test decks it gave 5.4 MHz/V at tt and 8.4 MHz/V at slow, but the drift at tt rose to 30 MHz, so the block keeps the all-silicide resistor. Pushing below 5 MHz/V at every corner needs a swing held within a few percent, which takes an amplitude loop with a stable voltage reference, or the oscillator's own clock_regulator instance, which the eskquad architecture (Blocks) provides for pushing above 5 MHz/V.
