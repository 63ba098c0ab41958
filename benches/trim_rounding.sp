Reference trim search at the code boundaries: three searches from power-up, the last two 0.15 step under the J of codes 8 and 24
.include $ROOT/spice/ape_logic.spice

* SUPPLY AND LOGIC STIMULUS
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clk_source 0 pulse(0 {vdd} 1.25u 1n 1n 249n 500n)
rclk clk_source clk 1k
* Three searches, each released 0.25 us before a rising clock edge
vrst rst_source 0 pwl(0 0 2u 0 2.001u {vdd} 73u {vdd} 73.001u 0 74u 0 74.001u {vdd} 145u {vdd} 145.001u 0 146u 0 146.001u {vdd})
rrst rst_source rst_n 1k

.include $ROOT/benches/trim_fixture.inc

.control
save v(vdd) v(t4) v(t3) v(t2) v(t1) v(t0) v(done) i(vjrep) i(vhalf)
stop when time = 72.9u
stop when time = 144.9u
tran 0.1u 217u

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
let error_pct = abs(iref - 4e-6) / 4e-6 * 100
print code
print converged
print error_pct

* BOUNDARY TARGETS
* J is read at code 16 and at the second trial (8 or 24) of the first search and extended to codes 8
* and 24. The bench current is then set 0.15 step under each code's J, where a truncating search would
* end a whole step low and a rounding one keeps the code.
* The half step is read in the MSB trial's auto-zero clock, while the inverter holds the comparator node at its
* trip point. In the compare clock the node runs towards a rail, where the half unit leaves saturation or
* conducts backwards.
meas tran iref_msb avg i(vjrep) from=66.45u to=66.7u
meas tran half_msb avg i(vhalf) from=65.95u to=66.2u
meas tran iref_second avg i(vjrep) from=67.45u to=67.7u
meas tran msb_kept find v(t4) at=67.5u
let second_code = 8 + 16 * (msb_kept gt threshold)
let slope = (iref_msb - iref_second) / (16 - second_code)
let half_step = abs(half_msb)
let target_low = iref_msb - 8 * slope - 0.3 * half_step
let target_high = iref_msb + 8 * slope - 0.3 * half_step
alter ibench dc = $&target_low
resume

* BOUNDARY AT CODE 8
meas tran iref_low avg i(vjrep) from=143.5u to=144.5u
meas tran low4 find v(t4) at=144.5u
meas tran low3 find v(t3) at=144.5u
meas tran low2 find v(t2) at=144.5u
meas tran low1 find v(t1) at=144.5u
meas tran low0 find v(t0) at=144.5u
let boundary_low_code = 16*(low4 gt threshold) + 8*(low3 gt threshold) + 4*(low2 gt threshold) + 2*(low1 gt threshold) + (low0 gt threshold)
let boundary_low_pct = abs(iref_low - target_low) / target_low * 100
alter ibench dc = $&target_high
resume

* BOUNDARY AT CODE 24
meas tran iref_high avg i(vjrep) from=215.5u to=216.5u
meas tran high4 find v(t4) at=216.5u
meas tran high3 find v(t3) at=216.5u
meas tran high2 find v(t2) at=216.5u
meas tran high1 find v(t1) at=216.5u
meas tran high0 find v(t0) at=216.5u
let boundary_high_code = 16*(high4 gt threshold) + 8*(high3 gt threshold) + 4*(high2 gt threshold) + 2*(high1 gt threshold) + (high0 gt threshold)
let boundary_high_pct = abs(iref_high - target_high) / target_high * 100
print target_low target_high
print boundary_low_code boundary_low_pct
print boundary_high_code boundary_high_pct
.endc
.end
