Reference trim search: ape_ref, ape_trimdac, ape_cmp and the search logic from power-up
.include $ROOT/spice/ape_logic.spice

* SUPPLY AND LOGIC STIMULUS
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clk_source 0 pulse(0 {vdd} 1.25u 1n 1n 249n 500n)
rclk clk_source clk 1k
* Released 0.25 us before a rising clock edge
vrst rst_source 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rst_source rst_n 1k

.include $ROOT/benches/trim_fixture.inc

.control
save v(vdd) v(t4) v(t3) v(t2) v(t1) v(t0) v(done) i(vjrep) i(vhalf)
tran 0.1u 73u

* SEARCH AT 4 UA
meas tran supply find v(vdd) at=72.5u
meas tran bit4 find v(t4) at=72.5u
meas tran bit3 find v(t3) at=72.5u
meas tran bit2 find v(t2) at=72.5u
meas tran bit1 find v(t1) at=72.5u
meas tran bit0 find v(t0) at=72.5u
meas tran done_level find v(done) at=72.5u
meas tran iref avg i(vjrep) from=71.5u to=72.5u
let threshold = supply / 2
let code = 16*(bit4 gt threshold) + 8*(bit3 gt threshold) + 4*(bit2 gt threshold) + 2*(bit1 gt threshold) + (bit0 gt threshold)
let converged = (done_level gt threshold) * (code gt 0.5) * (code lt 30.5)
let register_j_pct = (iref - 4e-6) / 4e-6 * 100
let error_pct = abs(register_j_pct)
print code
print converged
print register_j_pct
print error_pct

* SAVED SEARCH
* Resampled at the 0.1 us step of the run, because the co-simulation leaves some 16000 raw points
linearize v(t4) v(t3) v(t2) v(t1) v(t0) v(done) i(vjrep)
wrdata search.txt v(t4) v(t3) v(t2) v(t1) v(t0) v(done) i(vjrep)
.endc
.end
