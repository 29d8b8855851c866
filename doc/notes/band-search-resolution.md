# Band search resolution at slow

On the slow fit of the closed-loop model the band search kept band 10, 18 MHz above 6.25 GHz at mid-window, although band 11 is 14.6 MHz below it. Over the 512-cycle comparison one count is 6.1 MHz, so the two bands read +3 and -2 or -3 counts, and a tie keeps the band that the binary search chose. The difference of 3.4 MHz is under one count, so the comparison as planned can't resolve it.

The logic bench therefore accepts a kept band whose distance from the target exceeds the nearest band's by at most one count of the comparison window. The loop locked at vtune 0.686 V in band 10, 0.086 V from mid-window, inside the 0.12 V that the plan allows.
