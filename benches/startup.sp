* Reference start-up from zero with a 1 us and a 100 us supply ramp
.param ramp=1u

* SUPPLY AND CELLS
* The code and the supply rise together, so no input is driven above VDD.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vref vdd vddref 0
Xref vddref 0 vpref ape_ref
Xdac vdd 0 vpref 0 0 0 0 t4 0 iout vbn vbp ihalf ape_trimdac
Vsense iout vbn 0
Xcmp vdd 0 vbp vcp ihalf 0 0 out ape_cmp
.include $ROOT/benches/bank_idle.inc
Vt4 t4s 0 pwl(0 0 {ramp} {vdd})
Rt4 t4s t4 1k

.control
save i(Vsense) i(Vref)

* FAST RAMP
tran 10n 40u
meas tran final_fast avg i(Vsense) from=35u to=40u
meas tran ref_fast avg i(Vref) from=35u to=40u
let err = abs(i(Vsense)/final_fast - 1)
meas tran settle_fast when err=0.02 fall=last
let time_fast = settle_fast - 0.9e-6
let ref_ua = ref_fast*1e6
set time_fast = "$&time_fast"
set ref_ua = "$&ref_ua"

* SLOW RAMP
alterparam ramp=100u
reset
tran 20n 140u
meas tran final_slow avg i(Vsense) from=135u to=140u
let err = abs(i(Vsense)/final_slow - 1)
meas tran settle_slow when err=0.02 fall=last
let time_slow = settle_slow - 90e-6

let worst = $time_fast
if time_slow > worst
  let worst = time_slow
end
if worst < 0
  let worst = 0
end
let worst_us = worst*1e6
echo "time_us = $&worst_us"
echo "ref_ua = $ref_ua"
.endc
.end
