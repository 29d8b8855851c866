# Model: no pump fault reaches the spur limit

The circuit fault that moves a row of the model was first meant to be a mis-sized pump switch,
caught by the 625 MHz spur. The model with the typical defaults and 67 % up and down mismatch,
which a replica source drawn at half instead of a quarter of the main one would give, puts the
625 MHz spur at -93.5 dBc, against -170 dBc at the measured 0.02 % and a limit of -42 dBc. On the
oscillator's phase a -42 dBc sideband at 625 MHz needs about 57 mV of vctrl ripple at that
frequency, which the pump's 200 uA cannot make through C2 and the R3 C3 pole. The 156.25 and
312.5 MHz spurs behave alike, about -60 dBc for the 640 ps spread of 45 % duty without DPA.

The fault aimed at the model draws both capacitors of the regulator's reference filter at 9.4 um
instead of 94 um. In the model bench at typical and 45 % duty it drops the regulator's rejection
from 34.4 to 9.0 dB and raises the supply-induced jitter from 3.87 to 27.5 ps, while the noise
budget's jitter rises only from 273 to 467 fs, against 1.5 ps. The supply-induced jitter row is
judged at slow, where it misses its limit without the fault too (see the note on the supply
jitter at slow), so the fault is not caught until that row is met. No circuit slip was found that
moves a passing row of the model past its limit.
