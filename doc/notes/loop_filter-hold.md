# Band search with the loop closed

The logic holds vtune at mid-window and keeps the pump off from reset until band search has chosen a band, but the transistor top level had no port for either control. The charge pump had no enable and the loop filter no hold, so on the chip the pfd and pump ran from power-up and each count window measured a loop that pulled itself toward 6.25 GHz. The model had both controls and its benches drove them from the logic, so no bench showed it.

The model bench's cold start now takes the hold and the enable from the logic only where `circuits/eskquad.cir` has the ports. Run that way before the repair (signoff sim of the model bench on the schematic at commit ef7c6d3, both duties alike), the cold start locked in band 8 against the nearest band 14 at typical, with vtune at 1.249 V, and the pfd_cp bench's loop deck closed at 1.15 V gave a static phase error of 425 ps. At slow it ended in alarm in band 0 against band 6, with the model's vtune driven far past the rails.

## Repair

loop_filter takes `hold`. While it is high, a divider of vdd_vco drives the zero node, and vtune and vctrl follow through r1 and r3. Its switches sit at the divider's two ends, a pmos at vdd_vco and an nmos at ground, where their gates have the whole supply, and the divider draws current only while it holds. The pfd takes `pump_enable`, which joins the guard's trip in one node that forces both outputs to their idle side, so the pulse path is the one the guard already used and the pump's sources keep steering into the idle node. The top level takes both controls from the logic.

The model's filter now drives its zero node toward the hold's level through the hold's resistance, both fitted by the model bench from an operating point of the held filter on the oscillator's rail, and starts discharged. The model's pfd gates its outputs as the circuit does, and the pump model lost its enable.

## Sizing

Plain ngspice decks of the filter's schematic alone, with vdd_vco at 0.94 V and the filter starting at 0 V, set the sizes. A pmos switch of 8 um left the level at 0.572 V at typical, because its on resistance of about 360 ohm was a share of the 6.5 kohm divider. At 32 um the level was 0.600 V at all three corners. With both switch gates taken from inverters, a hold edge of 100 ps left vtune within 0.16 mV of its held level at release, and a 50 ns edge within 2.5 mV.

The pfd's added stages lie in the guard's path to the pump. With minimum inverters the guard's time to tristate was 1.924 ns at typical against 1.836 ns before, and 2.276 ns at slow (pfd_cp bench, signoff sim of the schematic). With the stages doubled it is 1.905, 2.248 and 1.537 ns at tt, slow and fast (pfd_cp bench in the whole run of commit b9a7d03, schematic), within 1.26 to 2.4 ns.

## The model's band line

The model's band table is a line. Drawn from band 0 to band 31 it put band 23 at 6.260 GHz at fast, where the transistor oscillator gives 6.268 GHz (model bench at fast with that line, signoff sim of the schematic), so the model's search kept band 23 against the nearest band 24 (6.238 GHz). The line now runs through the two measured bands either side of 6.25 GHz, where the logic's search decides, since the bank's steps are uneven.

## After the repair

Model bench in the whole run of commit b9a7d03, schematic, both duties alike:

| Corner | Hold level | Hold resistance | Band locked, nearest | vtune at lock | Static phase error there |
|---|---|---|---|---|---|
| tt | 0.600 V | 1.57 kohm | 14, 14 | 0.640 V | 0.53 ps |
| slow | 0.604 V | 1.77 kohm | 6, 6 | 0.553 V | 7.55 ps |
| fast | 0.597 V | 1.40 kohm | 24, 24 | 0.515 V | 6.50 ps |
