# dtc: binary cell weights

The first calibration measured each binary cell against a base code and scaled the result by the unary cell. The delay is slightly concave in the code, so this read every cell about 0.3 % large, and the carry into each unary cell came out 0.8 steps too large. The cells are now calibrated on the carry steps themselves, which are local and free of that curvature. The unary carry then still changed with the code, from 1.7 steps at code 1024 to 0.7 steps at code 3328, because the binary switches charged their cells with a slightly longer time constant than the unary switches, and the lag of a cell costs charge in proportion to the ramp slope. The binary switches are now 7 % wider than the proportional size and the smallest ones have the minimum length, which makes the carry the same along the range at the typical corner. The edge capacitance of cap_cmim does not follow the corner, so small square cells changed weight against large ones by about 0.4 steps at the slow and fast corners. Every cell above 16 steps is now a strip with the same 3.6 % share of edge capacitance as the 16-step cell.

In the constant-slope bank, which is not in the product (note on the threshold stage), a cell's weight is its charge at the end voltage, so its switch's junction and channel count with its capacitor, and the weights were trimmed again from the dtc bench. The first trim read the binary weights by chaining the local steps at the carries while the two capacitance cells of the smallest weights were dead (see the note on the code latches), which credited their weight to the next cells, and it left the 8 to 64-step cells 1.5 % light and the 1 and 2-step cells 19 and 8 % heavy, with a DNL of 1.6 to 1.8 LSB. Each binary weight is now read alone, as the delay at 2048 plus that weight less the delay at 2048, and the cells were resized by the difference. The 128-step cell sets the carry into every unary cell and the largest binary carry, which move in opposite ways, so it was tried at 45.41 and 44.65 um long before the length between them, 44.76 um.
