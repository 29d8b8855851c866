.subckt detector_sampler ref_x4 qa qb sel0 sel1 clk_logic start dtc_out early vdd_clk vdd vss

* clock inverters, the only load on ref_x4, sharpening its 100 ps edges
xm1 ckb ref_x4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives 20 ff of clock gates
xm2 ckb ref_x4 vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the nmos for equal edges
xm3 ck ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives the sampler tail and precharge
xm4 ck ckb vdd_clk vdd_clk sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u $ twice the nmos

* arming window, from about 1 ns after clk_logic rises, once the new detector code is in the bank,
* for about 1.65 ns, which always holds the start of a ref_x4 pulse and closes before start clears
xr1 clk_logic delayed vss rppd w=0.5u l=55u b=0 $ 29 kohm
xc1 delayed vss cap_cmim w=3.6u l=3.6u $ 20 ff, with the inverter's slow switching opens the window 1.07 ns after clk_logic (0.86 to 1.28 ns over the corners)
xm61 delayedb delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on the rc node
xm62 delayedb delayed vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
xm63 open delayedb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sharpens the opening edge
xm64 open delayedb vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos
xr2 delayedb expired vss rppd w=0.5u l=120u b=0 $ 63 kohm
xc2 expired vss cap_cmim w=3.6u l=3.6u $ 20 ff, closes the window 1.66 ns after it opens (1.35 to 1.96 ns)
xm76 expiredb expired vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on the rc node
xm77 expiredb expired vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
xm78 inside expiredb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sharpens the closing edge, so armb is never left part way as it closes
xm79 inside expiredb vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos

* armed node, low while armed
* The arm passes only while ref_x4 is high, when the go flip-flop precharges, so armb never moves
* during an evaluation. A window opening within about 40 ps of a ref_x4 falling edge still leaves
* armb part way for one evaluation, and the next pulse completes it. armb is dynamic between the
* window and the start edge (up to about 7.5 ns), so it carries a small cap.
xm5 armb ck arming vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ clock device on top, takes armb to a fifth of the supply in about 40 ps
xm6 arming open opened vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xm5
xm65 opened inside vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as xm5
xm7 armb startb vdd_clk vdd_clk sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ disarms once start is set and the window has closed
xc3 armb vss cap_cmim w=1.8u l=1.8u $ 5 ff against leakage and coupling
xm66 armed armb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on armb
xm67 armed armb vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos

* select hold, open while disarmed
* The select lines change on the falling edge of clk_logic, 5.4 ns before the arm, and the start
* edge can come up to 8.6 ns after the rising edge, so the select is held while armed.
xm68 sel0_held armb sel0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ transmission gate onto one inverter input
xm69 sel0_held armed sel0 vdd_clk sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xm68
xm70 sel1_held armb sel1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xm68
xm71 sel1_held armed sel1 vdd_clk sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xm68
xm72 held0b sel0_held vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static drive for the decode
xm73 held0b sel0_held vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
xm74 held1b sel1_held vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xm72
xm75 held1b sel1_held vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm73

* select decode, parity = sel0 xor sel1 from the inverted held lines
xm8 held1 held1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xm9 held1 held1b vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, a rail of the qb match
xm10 parity held0b held1b vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes held1b while held0b is low
xm11 parity held0b held1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes held1 while held0b is high
xm12 parity held1 held0b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes held0b while held1 is high
xm13 parity held1b held0b vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm12
xm14 parityb parity vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xm15 parityb parity vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, a rail of the qa match

* qa and qb buffers
* The match gates see qa and qb only through these inverters. Passed directly, qa and qb took a
* load that followed the select, which moved the four ref_x4 periods by up to 13 ps.
xm80 qab qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ the same small load on qa at every select
xm81 qab qa vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the nmos
xm82 qbb qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xm80
xm83 qbb qb vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm81

* state match, the state before the selected edge (qa = parity, qb = held1)
* Settles within 0.25 ns of a qa or qb edge and is sampled on ref_x4 falling, 0.4 ns or more later.
xm16 matcha qab parity vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ qab xnor parityb, which is qa xnor parity
xm17 matcha qab parityb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on qab
xm18 matcha parityb qab vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes qab while parity is low
xm19 matcha parity qab vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm18
xm20 matchb qbb held1 vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ qbb xnor held1b, which is qb xnor held1
xm21 matchb qbb held1b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on qbb
xm22 matchb held1b qbb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes qbb while held1 is low
xm23 matchb held1 qbb vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm22

* go flip-flop on ref_x4 falling, true single phase; gob low means the next ref_x4 edge starts the period
* It also samples armb; it does not regenerate, so armb must switch sharply.
xm24 first ckb vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ input stage open while ref_x4 is high
xm25 nand matcha first vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nand of the two matches
xm26 nand matchb first vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm25
xm27 nand matcha both vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the inverter nmos
xm28 both matchb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm27
xm29 second ckb vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge while ref_x4 is high
xm30 second nand evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ no match clears go
xm31 second armb evaluate vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ not armed clears go
xm32 evaluate ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ evaluates on ref_x4 falling
xm33 gob second vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the start stack and the sampler tail
xm34 gob second hold vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm33
xm35 hold ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm33

* start latch, set by ref_x4 rising while go, reset by the sampler's decision
xm36 charged gob vdd_clk vdd_clk sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.2p as=2.04p pd=7.4u ps=12.7u $ sets start quickly into the dtc input
xm37 start ckb charged vdd_clk sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.2p as=2.04p pd=7.4u ps=12.7u $ timing device next to the output
xm38 startb start vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, the reset pair overpowers it at once
xr39 vdd_clk startb vss rppd w=0.5u l=190u b=0 $ 100 kohm holds startb high between measurements
xm40 start startb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ clears start, a third of the set pair
xm41 start startb vdd_clk vdd_clk sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper
xm42 startb early_low vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ clears start well before ref_x4 falls
xm43 startb late_low vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm42, equal load on both outputs

* strongarm sampler, fires on the ref_x4 edge after the start edge (start high, gob high)
xrref vdd_clk reference vss rppd w=0.5u l=38u b=0 $ 20 kohm
xrref2 reference vss vss rppd w=0.5u l=87u b=0 $ 45 kohm, reference near 0.72 v so a low input loses quickly
xcref reference vss cap_cmim w=6.3u l=6.3u $ 60 ff takes the kickback
xm44 input_side dtc_out tail vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u $ input pair, offset common to all periods
xm45 reference_side reference tail vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u $ as xm44
xm46 early_low late_low input_side vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ regenerative pair
xm47 late_low early_low reference_side vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm46
xm48 early_low late_low vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ regenerative pair
xm49 late_low early_low vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm48
xm50 early_low ck vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge while ref_x4 is low
xm51 late_low ck vdd_clk vdd_clk sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm50
xm52 tail ck enabled vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u $ clock device on top sets the sampling instant
xm53 enabled start armed_tail vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u $ settled long before the edge
xm54 armed_tail gob vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u $ as xm53

* decision latch on vdd, written by the sampler's falling output
xm55 early early_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ overpowers the latch nmos
xm56 earlyb late_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xm55
xm57 earlyb early vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak latch
xm58 earlyb early vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak latch
xm59 early earlyb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak latch
xm60 early earlyb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak latch

cstart start vss 4f $ wire
cearly early vss 5f $ wire
.ends
