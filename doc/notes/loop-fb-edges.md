# Loop settling run: fb edges from the div5 retimer

The settling run used to drive fb from a tanh of the phase through 300 ohm, about 45 ps at the
source, while ref_x4 comes from the transistor XOR. fb now comes from a source fitted at the
corner in the same command. Two chains of div2_cml and div5, driven as in the div5 bench and each
loaded by a pfd and the 10 fF wire of fb, differ only by 20 fF on one fb. The shift of the 50 %
crossing gives the driver's resistance, and the light chain gives the 20 to 80 % edge times. Five
trial sources through that resistance into the same pfd load then give the steepness that matches
each edge. The settling run's own fb reproduced the chains' edges within 2 % at typical and slow.

| Corner | fb rise | fb fall | Driver resistance, rise / fall | ref_x4 rise / fall in the settling run |
|---|---|---|---|---|
| tt | 102.7 ps | 91.5 ps | 4.11 / 3.49 kohm | 72.4 / 65.3 ps |
| slow | 190.8 ps | 217.0 ps | 5.86 / 2.88 kohm | 101.4 / 94.0 ps |

These are loop bench runs at 45 % duty (`signoff sim`, schematic, folders
build/signoff/loop_tt_1 and loop_slow_1 of the branch). The source takes the rising edge's
resistance, because the pfd acts on that edge.

fb's rising edge is thus 30 ps slower than ref_x4's at typical and 89 ps slower at slow, against
the pfd's budget of input slews matched within 5 ps. The inverter that ends div5 is too weak for
its load. Through the pfd's two input buffers that difference became a held input offset that the
old fb source had hidden (see the note on the split of the held error).

div5's output stage now ends in inverters like the xor_gate's (see the note on div5 fb edges into
the pfd). The same measurement in the loop bench then gives the figures below.

| Corner | fb rise | fb fall | Driver resistance, rise / fall |
|---|---|---|---|
| tt | 70.9 ps | 63.3 ps | 2.72 / 2.53 kohm |
| slow | 101.9 ps | 98.7 ps | 3.90 / 3.75 kohm |

Both are loop bench runs at 45 % duty (`signoff sim`, schematic) on the tree of commit 2c346b4
with only div5 changed, because on the merged tree the bench stops in its oscillator fit. The tt
row is the kept stage, coupled from sp with three inverters. The slow row is the stage's first
version, coupled from sn with two inverters, and the kept stage gave 101.3 and 93.2 ps at slow on
the chain's deck run alone. fb's rise now matches ref_x4's within 1.5 ps at both corners.
