# Quadrupler with slow transistors and bcs passives

At ss, 1.14 V and 125 C with bcs passives the dtc step falls to 0.673 ps while the slow paths keep
offsets of 0.88 to 0.92 ns, so the dpa needs more codes for the same quarter period than at any CI
corner. On the model fitted at that crossing the dpa RTL set range_exhausted at both duties. At
55 % duty it still converged, with A fall at code 3 and then 20 after the transistor corrections
(codes 417, 2911, 20 and 2462), and the transistors gave a spread of 2.09 ps after DPA. At 45 %
duty it stopped without converging (A rise at 80 and B fall at 3080 when it stopped), so the bench
printed no spread and no edge count for that duty. The case is listed as unmet. The
detector bench at that crossing and 45 % duty stopped on the transistor quadrupler's record at the
register defaults, in which ref_x4 falls at 3.48 ns and rises again 166 ps later without reaching
10 % of its swing, so no reading was made.
