* Multiplier alone: 1/8 of a 25% FS write, read with the bus held at the voltage of the write
.param t1=2u t2=2.5u t3=3u x=0.5u tmen=1.2u

Vsupply vdd 0 pwl(0 0 1u {vdd})

* BIAS
* J from a diode of the J source's geometry, which feeds the multiplier's own bias branch
XMB vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 m=1
Ij vbp 0 pwl(0 0 1u 4u)

* BUS
* The input writes -FS first, so the 25% FS write starts from the opposite full scale. The hold stands for the
* readout, which keeps the bus still outside the writes.
Cbus bus 0 0.3p
Iin 0 bus pwl(0 0 {t1} 0 {t1+1n} -2u {t1+244n} -2u {t1+245n} 0 {t2} 0 {t2+1n} {x} {t2+244n} {x} {t2+245n} 0)
Rin bus 0 1G
Vhold hold 0 0.45
Shold hold bus chold 0 ideal
Vchold chold 0 pwl(0 1 {t1} 1 {t1+1n} 0 {t1+245n} 0 {t1+246n} 1 {t2} 1 {t2+1n} 0 {t2+245n} 0 {t2+246n} 1)
.model ideal sw vt=0.5 vh=0.1 ron=10 roff=1e13

* CONTROLS
* Enable from 1.2 us, well over one instruction ahead of the first write, with the gate preset to the write group
* from the enable until mw first rises, as the element's latch does
Vmen men_d 0 pwl(0 0 {tmen} 0 {tmen+1n} {vdd})
Vmenb menb_d 0 pwl(0 0 1u {vdd} {tmen} {vdd} {tmen+1n} 0)
Vpre pre_d 0 pwl(0 0 {tmen} 0 {tmen+1n} {vdd} {t1+10n} {vdd} {t1+11n} 0)
Vpreb preb_d 0 pwl(0 0 1u {vdd} {tmen} {vdd} {tmen+1n} 0 {t1+10n} 0 {t1+11n} {vdd})
* Write group on the bus from 0 to 242 ns, gate switch closed from 10 to 240 ns, eighth group on the bus to read
Vsw sw_d 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+242n} {vdd} {t1+243n} 0 {t2} 0 {t2+1n} {vdd} {t2+242n} {vdd} {t2+243n} 0)
Vswb swb_d 0 pwl(0 0 1u {vdd} {t1} {vdd} {t1+1n} 0 {t1+242n} 0 {t1+243n} {vdd} {t2} {vdd} {t2+1n} 0 {t2+242n} 0 {t2+243n} {vdd})
Vmw mw_d 0 pwl(0 0 {t1+10n} 0 {t1+11n} {vdd} {t1+240n} {vdd} {t1+241n} 0 {t2+10n} 0 {t2+11n} {vdd} {t2+240n} {vdd} {t2+241n} 0)
Vmwb mwb_d 0 pwl(0 0 1u {vdd} {t1+10n} {vdd} {t1+11n} 0 {t1+240n} 0 {t1+241n} {vdd} {t2+10n} {vdd} {t2+11n} 0 {t2+240n} 0 {t2+241n} {vdd})
Vse se_d 0 pwl(0 0 {t3} 0 {t3+1n} {vdd})
Vseb seb_d 0 pwl(0 0 1u {vdd} {t3} {vdd} {t3+1n} 0)
Voff off_d 0 0
Von on_d 0 pwl(0 0 1u {vdd})
Rsw sw_d sw 1k
Rswb swb_d swb 1k
Rmw mw_d mw 1k
Rmwb mwb_d mwb 1k
Rse se_d se 1k
Rseb seb_d seb 1k
Rsh off_d sh 1k
Rsq off_d sq 1k
Rshb on_d shb 1k
Rsqb on_d sqb 1k
Rmen men_d men 1k
Rmenb menb_d menb 1k
Rpre pre_d pre 1k
Rpreb preb_d preb 1k

xdut vdd 0 bus vbp mw mwb sw swb sh shb sq sqb se seb men menb pre preb ape_mult

.save v(bus) i(vhold)

.control
set num_threads=1
* The hold takes the voltage of the bus at the end of the 25% FS write, so the read sees the write's drain voltage
stop when time = 2.739u
tran 0.1n 3.25u
let vw = v(bus)[length(v(bus)) - 1]
alter vhold dc = $&vw
resume
meas tran idle avg i(vhold) from=2.93u to=2.99u
meas tran iread avg i(vhold) from=3.2u to=3.24u
let eighth_out_na = (idle - iread) * 1e9
let eighth_error_pct = 100 * abs(eighth_out_na - 62.5) / 62.5
let write_bus_v = vw
print write_bus_v
print eighth_out_na
print eighth_error_pct
.endc
.end
