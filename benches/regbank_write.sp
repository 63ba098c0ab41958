* Register bank alone: one register written and read at +FS and -FS, with a fine half
.param t0=2u t1=2.5u t2=3u t3=3.5u t4=4u

Vsupply vdd 0 pwl(0 0 1u {vdd})

* BIAS
XMB vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 m=1
Ij vbp 0 pwl(0 0 1u 4u)

* BUS
* A clear write of zero comes first. Each write has a coarse step (w0) and a fine step in which the half Fa
* samples the error, and each read connects R0 with Fa. The hold stands for the readout between the steps.
* Cbus is the rest of the bus in a write: the multiplier's extracted bus wiring (23 fF), the switch junctions
* on the bus and the input and readout switches. The readout itself is off the bus until the read.
Cbus bus 0 0.1p
Iin 0 bus pwl(0 0 {t1} 0 {t1+1n} 2u {t1+244n} 2u {t1+245n} 0 {t3} 0 {t3+1n} -2u {t3+244n} -2u {t3+245n} 0)
Rin bus 0 1G
Vhold hold 0 0.45
Shold hold bus chold 0 ideal
Vchold chold 0 pwl(0 1 {t0} 1 {t0+1n} 0 {t0+245n} 0 {t0+246n} 1 {t1} 1 {t1+1n} 0 {t1+245n} 0 {t1+246n} 1 {t3} 1 {t3+1n} 0 {t3+245n} 0 {t3+246n} 1)
.model ideal sw vt=0.5 vh=0.1 ron=10 roff=1e13

* CONTROLS
Vc0 c0_d 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+250n} {vdd} {t0+250n+1n} 0 {t1} 0 {t1+1n} {vdd} {t1+250n} {vdd} {t1+250n+1n} 0 {t2} 0 {t2+1n} {vdd} {t2+250n} {vdd} {t2+250n+1n} 0 {t3} 0 {t3+1n} {vdd} {t3+250n} {vdd} {t3+250n+1n} 0 {t4} 0 {t4+1n} {vdd} {t4+250n} {vdd} {t4+250n+1n} 0)
Vc0b c0b_d 0 pwl(0 0 1u {vdd} {t0} {vdd} {t0+1n} 0 {t0+250n} 0 {t0+250n+1n} {vdd} {t1} {vdd} {t1+1n} 0 {t1+250n} 0 {t1+250n+1n} {vdd} {t2} {vdd} {t2+1n} 0 {t2+250n} 0 {t2+250n+1n} {vdd} {t3} {vdd} {t3+1n} 0 {t3+250n} 0 {t3+250n+1n} {vdd} {t4} {vdd} {t4+1n} 0 {t4+250n} 0 {t4+250n+1n} {vdd})
Vw0 w0_d 0 pwl(0 0 {t0+10n} 0 {t0+10n+1n} {vdd} {t0+120n} {vdd} {t0+120n+1n} 0 {t1+10n} 0 {t1+10n+1n} {vdd} {t1+120n} {vdd} {t1+120n+1n} 0 {t3+10n} 0 {t3+10n+1n} {vdd} {t3+120n} {vdd} {t3+120n+1n} 0)
Vw0b w0b_d 0 pwl(0 0 1u {vdd} {t0+10n} {vdd} {t0+10n+1n} 0 {t0+120n} 0 {t0+120n+1n} {vdd} {t1+10n} {vdd} {t1+10n+1n} 0 {t1+120n} 0 {t1+120n+1n} {vdd} {t3+10n} {vdd} {t3+10n+1n} 0 {t3+120n} 0 {t3+120n+1n} {vdd})
Vfa_c fa_c_d 0 pwl(0 0 {t0+125n} 0 {t0+125n+1n} {vdd} {t0+250n} {vdd} {t0+250n+1n} 0 {t1+125n} 0 {t1+125n+1n} {vdd} {t1+250n} {vdd} {t1+250n+1n} 0 {t2} 0 {t2+1n} {vdd} {t2+250n} {vdd} {t2+250n+1n} 0 {t3+125n} 0 {t3+125n+1n} {vdd} {t3+250n} {vdd} {t3+250n+1n} 0 {t4} 0 {t4+1n} {vdd} {t4+250n} {vdd} {t4+250n+1n} 0)
Vfa_cb fa_cb_d 0 pwl(0 0 1u {vdd} {t0+125n} {vdd} {t0+125n+1n} 0 {t0+250n} 0 {t0+250n+1n} {vdd} {t1+125n} {vdd} {t1+125n+1n} 0 {t1+250n} 0 {t1+250n+1n} {vdd} {t2} {vdd} {t2+1n} 0 {t2+250n} 0 {t2+250n+1n} {vdd} {t3+125n} {vdd} {t3+125n+1n} 0 {t3+250n} 0 {t3+250n+1n} {vdd} {t4} {vdd} {t4+1n} 0 {t4+250n} 0 {t4+250n+1n} {vdd})
Vfa_s fa_s_d 0 pwl(0 0 {t0+130n} 0 {t0+130n+1n} {vdd} {t0+240n} {vdd} {t0+240n+1n} 0 {t1+130n} 0 {t1+130n+1n} {vdd} {t1+240n} {vdd} {t1+240n+1n} 0 {t3+130n} 0 {t3+130n+1n} {vdd} {t3+240n} {vdd} {t3+240n+1n} 0)
Vfa_sb fa_sb_d 0 pwl(0 0 1u {vdd} {t0+130n} {vdd} {t0+130n+1n} 0 {t0+240n} 0 {t0+240n+1n} {vdd} {t1+130n} {vdd} {t1+130n+1n} 0 {t1+240n} 0 {t1+240n+1n} {vdd} {t3+130n} {vdd} {t3+130n+1n} 0 {t3+240n} 0 {t3+240n+1n} {vdd})
Vfa_r fa_r_d 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+100n} {vdd} {t0+100n+1n} 0 {t1} 0 {t1+1n} {vdd} {t1+100n} {vdd} {t1+100n+1n} 0 {t3} 0 {t3+1n} {vdd} {t3+100n} {vdd} {t3+100n+1n} 0)
Vfa_rb fa_rb_d 0 pwl(0 0 1u {vdd} {t0} {vdd} {t0+1n} 0 {t0+100n} 0 {t0+100n+1n} {vdd} {t1} {vdd} {t1+1n} 0 {t1+100n} 0 {t1+100n+1n} {vdd} {t3} {vdd} {t3+1n} 0 {t3+100n} 0 {t3+100n+1n} {vdd})
Voff off_d 0 0
Von on_d 0 pwl(0 0 1u {vdd})
Rc0 c0_d c0 1k
Rc0b c0b_d c0b 1k
Rw0 w0_d w0 1k
Rw0b w0b_d w0b 1k
Rfa_c fa_c_d fa_c 1k
Rfa_cb fa_cb_d fa_cb 1k
Rfa_s fa_s_d fa_s 1k
Rfa_sb fa_sb_d fa_sb 1k
Rfa_r fa_r_d fa_r 1k
Rfa_rb fa_rb_d fa_rb 1k
Rc1 off_d c1 1k
Rc2 off_d c2 1k
Rc3 off_d c3 1k
Rc4 off_d c4 1k
Rc5 off_d c5 1k
Rw1 off_d w1 1k
Rw2 off_d w2 1k
Rw3 off_d w3 1k
Rw4 off_d w4 1k
Rw5 off_d w5 1k
Rfb_c off_d fb_c 1k
Rfb_s off_d fb_s 1k
Rfb_rb off_d fb_rb 1k
Rnul off_d nul 1k
Rc1b on_d c1b 1k
Rc2b on_d c2b 1k
Rc3b on_d c3b 1k
Rc4b on_d c4b 1k
Rc5b on_d c5b 1k
Rw1b on_d w1b 1k
Rw2b on_d w2b 1k
Rw3b on_d w3b 1k
Rw4b on_d w4b 1k
Rw5b on_d w5b 1k
Rfb_cb on_d fb_cb 1k
Rfb_sb on_d fb_sb 1k
Rfb_r on_d fb_r 1k
Rnulb on_d nulb 1k

xdut vdd 0 bus vbp vcp vcn c0 c0b w0 w0b c1 c1b w1 w1b c2 c2b w2 w2b c3 c3b w3 w3b c4 c4b w4 w4b c5 c5b w5 w5b fa_c fa_cb fa_s fa_sb fa_r fa_rb fb_c fb_cb fb_s fb_sb fb_r fb_rb nul nulb ape_regbank

.save v(bus) i(vhold)

.control
set num_threads=1
* The hold takes the bus voltage at the end of the +FS write's fine step, where the half's diode holds it
* at the memory's Vgs at J, as the readout does
stop when time = 2.738u
tran 0.1n 4.25u
let vj = v(bus)[length(v(bus)) - 1]
alter vhold dc = $&vj
resume
meas tran idle_pos avg i(vhold) from=2.93u to=2.99u
meas tran read_pos avg i(vhold) from=3.2u to=3.24u
meas tran idle_neg avg i(vhold) from=3.93u to=3.99u
meas tran read_neg avg i(vhold) from=4.2u to=4.24u
let bus_j_v = vj
let pos_error_pct = 100 * abs((idle_pos - read_pos) - 2e-6) / 2e-6
let neg_error_pct = 100 * abs((idle_neg - read_neg) + 2e-6) / 2e-6
print bus_j_v
let write_error_pct = pos_error_pct * (pos_error_pct ge neg_error_pct) + neg_error_pct * (neg_error_pct gt pos_error_pct)
print pos_error_pct
print neg_error_pct
print write_error_pct
.endc
.end
