.subckt ape_core vdd vss iin tia_in vbp vcp w0 w1 w2 w3 w4 w5 r0 r1 r2 r3 r4 r5 fa_smp fa_rst fa_on fb_smp fb_rst fb_on mw m2 m4 m8 men s_in s_ro flag
+ cw

* DESTINATION SELECT
* w[i] selects the destination for the first half of the instruction and cw is the coarse phase, so a
* destination that the flag blocks stays off the bus for the whole instruction, not only its write
xblk0 blk0b flag w0 vdd vss sg13g2_nand2b_1
xblk1 blk1b flag w1 vdd vss sg13g2_nand2b_1
xblk2 blk2b flag w2 vdd vss sg13g2_nand2b_1
xblk3 blk3b flag w3 vdd vss sg13g2_nand2b_1
xblk4 blk4b flag w4 vdd vss sg13g2_nand2b_1
xblk5 blk5b flag w5 vdd vss sg13g2_nand2b_1

* REGISTER CONNECT
xcb0 c0b r0 blk0b vdd vss sg13g2_nand2_1
xc0 c0 c0b vdd vss sg13g2_inv_1
xcb1 c1b r1 blk1b vdd vss sg13g2_nand2_1
xc1 c1 c1b vdd vss sg13g2_inv_1
xcb2 c2b r2 blk2b vdd vss sg13g2_nand2_1
xc2 c2 c2b vdd vss sg13g2_inv_1
xcb3 c3b r3 blk3b vdd vss sg13g2_nand2_1
xc3 c3 c3b vdd vss sg13g2_inv_1
xcb4 c4b r4 blk4b vdd vss sg13g2_nand2_1
xc4 c4 c4b vdd vss sg13g2_inv_1
xcb5 c5b r5 blk5b vdd vss sg13g2_nand2_1
xc5 c5 c5b vdd vss sg13g2_inv_1

* FLAG-GATED WRITES
xwb0 wg0b w0 flag cw vdd vss sg13g2_nand3_1
xw0 wg0 wg0b vdd vss sg13g2_inv_1
xwb1 wg1b w1 flag cw vdd vss sg13g2_nand3_1
xw1 wg1 wg1b vdd vss sg13g2_inv_1
xwb2 wg2b w2 flag cw vdd vss sg13g2_nand3_1
xw2 wg2 wg2b vdd vss sg13g2_inv_1
xwb3 wg3b w3 flag cw vdd vss sg13g2_nand3_1
xw3 wg3 wg3b vdd vss sg13g2_inv_1
xwb4 wg4b w4 flag cw vdd vss sg13g2_nand3_1
xw4 wg4 wg4b vdd vss sg13g2_inv_1
xwb5 wg5b w5 flag cw vdd vss sg13g2_nand3_1
xw5 wg5 wg5b vdd vss sg13g2_inv_1

* FINE HALVES
xfacb fa_cb fa_on vdd vss sg13g2_inv_1
xfasb fa_sb fa_smp flag vdd vss sg13g2_nand2_1
xfas fa_s fa_sb vdd vss sg13g2_inv_1
xfarb fa_rb fa_rst vdd vss sg13g2_inv_1
xfbcb fb_cb fb_on vdd vss sg13g2_inv_1
xfbsb fb_sb fb_smp flag vdd vss sg13g2_nand2_1
xfbs fb_s fb_sb vdd vss sg13g2_inv_1
xfbrb fb_rb fb_rst vdd vss sg13g2_inv_1

* NULL REGISTER
* It takes the bus only while the flag blocks a write or fine sample, so a readout never splits into it
xany0 any0 w0 w1 w2 w3 vdd vss sg13g2_or4_1
xany1 any1 w4 w5 fa_smp fb_smp vdd vss sg13g2_or4_1
xany any any0 any1 mw vdd vss sg13g2_or3_1
xflagb flagb flag vdd vss sg13g2_inv_1
xnulb nulb any flagb vdd vss sg13g2_nand2_1
xnul nul nulb vdd vss sg13g2_inv_1

* MULTIPLIER STEERING
xmwb mwgb mw flag vdd vss sg13g2_nand2_1
xmw mwg mwgb vdd vss sg13g2_inv_1
* The write group leaves the bus for the dump a few ns after the gate switch opens, so the held gate
* never sees its node step
xmwd1 mwd1 mwg vdd vss sg13g2_dlygate4sd3_1
xmwd2 mwd2 mwd1 vdd vss sg13g2_dlygate4sd3_1
xmwd3 mwd3 mwd2 vdd vss sg13g2_dlygate4sd3_1
xmwx mwx mwg mwd3 vdd vss sg13g2_or2_1
xmwxb mwxb mwx vdd vss sg13g2_inv_1
xshb shb m2 vdd vss sg13g2_inv_1
xsqb sqb m4 vdd vss sg13g2_inv_1
xseb seb m8 vdd vss sg13g2_inv_1

* MULTIPLIER ENABLE AND GATE PRESET
* The latch clears while men is low and sets on the first mw, so the gate is preset from men rising to that
* write and then holds through every read of the sequence
xmenb menb men vdd vss sg13g2_inv_1
xmlq mlq menb mlqb vdd vss sg13g2_nor2_1
xmlqb mlqb mw mlq vdd vss sg13g2_nor2_1
xpreb preb men mlqb vdd vss sg13g2_nand2_1
xpre pre preb vdd vss sg13g2_inv_1

* INPUT AND READOUT SWITCHES
xsinb sinb s_in vdd vss sg13g2_inv_1
xsrob srob s_ro vdd vss sg13g2_inv_1
xinn iin s_in bus vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xinp bus sinb iin vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xron bus s_ro tia_in vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrop tia_in srob bus vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* BLOCKS
xbank vdd vss bus vbp vcp vcn c0 c0b wg0 wg0b c1 c1b wg1 wg1b c2 c2b wg2 wg2b c3 c3b wg3 wg3b c4 c4b wg4 wg4b c5 c5b wg5 wg5b fa_on fa_cb fa_s fa_sb fa_rst fa_rb fb_on fb_cb fb_s fb_sb fb_rst fb_rb nul nulb ape_regbank
xmult vdd vss bus vbp mwg mwgb mwx mwxb m2 shb m4 sqb m8 seb men menb pre preb ape_mult

* WIRE LOADS
* Estimates for the control lines across the bank and for the bus to the readout, until the core is drawn
xw_c0 c0 vss cparasitic c=10f
xw_c1 c1 vss cparasitic c=10f
xw_c2 c2 vss cparasitic c=10f
xw_c3 c3 vss cparasitic c=10f
xw_c4 c4 vss cparasitic c=10f
xw_c5 c5 vss cparasitic c=10f
xw_c0b c0b vss cparasitic c=10f
xw_c1b c1b vss cparasitic c=10f
xw_c2b c2b vss cparasitic c=10f
xw_c3b c3b vss cparasitic c=10f
xw_c4b c4b vss cparasitic c=10f
xw_c5b c5b vss cparasitic c=10f
xw_wg0 wg0 vss cparasitic c=10f
xw_wg1 wg1 vss cparasitic c=10f
xw_wg2 wg2 vss cparasitic c=10f
xw_wg3 wg3 vss cparasitic c=10f
xw_wg4 wg4 vss cparasitic c=10f
xw_wg5 wg5 vss cparasitic c=10f
xw_wg0b wg0b vss cparasitic c=10f
xw_wg1b wg1b vss cparasitic c=10f
xw_wg2b wg2b vss cparasitic c=10f
xw_wg3b wg3b vss cparasitic c=10f
xw_wg4b wg4b vss cparasitic c=10f
xw_wg5b wg5b vss cparasitic c=10f
* The bus wiring outside the two drawn blocks, to the input and readout switches, until the core is drawn;
* the blocks' own bus wiring comes with their extracted netlists
xw_bus bus vss cparasitic c=40f
xw_vbp vbp vss cparasitic c=40f
.ends ape_core
