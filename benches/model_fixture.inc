* Bank, multiplier and readout alone, their ports driven as the core's gating cells drive them

Vsupply vdd 0 pwl(0 0 1u {vdd})

* BIAS
* J from a diode of the J source's geometry, as in the drawn blocks' own benches, so the fit sees the blocks and
* not the trim
XMB vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 m=1
Ij vbp 0 pwl(0 0 1u 4u)

* INPUT AND READOUT SWITCHES
* The core's own switches. Vsense carries the readout's current, so a read needs no calibration.
xinn iin s_in bus 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xinp bus s_inb iin vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xron bus s_ro ro 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrop ro s_rob bus vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Vsense ro tia_in 0
xtia vdd 0 vbp tia_in vout ape_tia
Cvout vout 0 0.5p

* BLOCKS
xbank vdd 0 bus vbp vcp vcn c0 c0b w0 w0b c1 c1b w1 w1b c2 c2b w2 w2b c3 c3b w3 w3b c4 c4b w4 w4b c5 c5b w5 w5b
+ fa_c fa_cb fa_s fa_sb fa_r fa_rb fb_c fb_cb fb_s fb_sb fb_r fb_rb nul nulb ape_regbank
xmult vdd 0 bus vbp mw mwb sw swb sh shb sq sqb se seb men menb pre preb ape_mult

* The bus wiring outside the two drawn blocks, as in the core
xw_bus bus 0 cparasitic c=40f
