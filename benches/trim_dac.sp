* Trim DAC span and steps, untrimmed reference, drift, and comparator threshold
.param tstep=3u tcode=10u sweep=1 cmp=0 ib=4u

* SUPPLY AND CELLS
Vdd vdd 0 pwl(0 0 1u {vdd})
Xref vdd 0 vpref ape_ref
Xdac vdd 0 vpref t0 t1 t2 t3 t4 srch iout vbn vbp ihalf ape_trimdac
Vsense iout vbn 0
Xcmp vdd 0 vbp vcp cin en az out ape_cmp
Vhalf ihalf cin 0
.include $ROOT/benches/bank_idle.inc
.include $ROOT/benches/j_replica.inc

* BENCH CURRENT SINK
Vbench cin cb 0
Ibench cb 0 {ib*cmp}
Rbench cb 0 100meg

* CODE
* The code counts up from 0 every tstep after tcode, or stays at 16 with sweep=0.
Vt0 t0s 0 pulse(0 {vdd*sweep} {tcode+tstep} 1n 1n {tstep-2n} {2*tstep})
Vt1 t1s 0 pulse(0 {vdd*sweep} {tcode+2*tstep} 1n 1n {2*tstep-2n} {4*tstep})
Vt2 t2s 0 pulse(0 {vdd*sweep} {tcode+4*tstep} 1n 1n {4*tstep-2n} {8*tstep})
Vt3 t3s 0 pulse(0 {vdd*sweep} {tcode+8*tstep} 1n 1n {8*tstep-2n} {16*tstep})
Vt4 t4s 0 pulse({vdd*(1-sweep)} {vdd} {tcode+16*tstep} 1n 1n {16*tstep-2n} {32*tstep})
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k

* COMPARATOR CONTROLS
Vsrch srchs 0 pulse(0 {vdd*cmp} 8u 1n 1n 10u 20u)
Ven ens 0 pulse(0 {vdd*cmp} 8u 1n 1n 10u 20u)
Vaz azs 0 pulse(0 {vdd*cmp} 9u 1n 1n 0.5u 1u)
Rsrch srchs srch 1k
Ren ens en 1k
Raz azs az 1k

.control
save i(Vsense) i(Vhalf) i(Vjrep) v(out)

* CODE SWEEP
* Each code is read late in its 3 us slot, because vpref settles with a 400 ns tail after a carry.
tran 10n 106u
let j = vector(32)
let k = 0
echo "code iout_a" > dac.txt
while k < 32
  let ta = 10e-6 + k*3e-6 + 2.1e-6
  let tb = 10e-6 + k*3e-6 + 2.85e-6
  meas tran jk avg i(Vsense) from=$&ta to=$&tb
  let j[k] = jk
  echo "$&k $&jk" >> dac.txt
  let k = k + 1
end
let step = 0
let k = 1
while k < 32
  if abs(j[k] - j[k-1]) > step
    let step = abs(j[k] - j[k-1])
  end
  let k = k + 1
end
let low = j[0]*1e6
let high = j[31]*1e6
let mid = j[16]*1e6
let step_pct = step/4e-6*100
echo "low_ua = $&low"
echo "high_ua = $&high"
echo "step_max_pct = $&step_pct"
echo "code16_ua = $&mid"

* COMPARATOR THRESHOLD AT CODE 16
* The sink is bisected around the DAC current, and the threshold is judged against J as the registers get it
* plus ihalf, so the error of the copy of J counts as well as the comparator's own.
let j16 = j[16]
let below = 0.92*j16
let above = 1.1*j16
set below = "$&below"
set above = "$&above"
alterparam sweep=0
alterparam cmp=1
repeat 9
  let trial = ($below + $above)/2
  set trial = "$&trial"
  alterparam ib=$trial
  reset
  tran 10n 11u
  meas tran decision find v(out) at=10.99u
  if decision > 0.5
    set below = $trial
  else
    set above = $trial
  end
end
meas tran half avg i(Vhalf) from=10.2u to=10.5u
meas tran jreg avg i(Vjrep) from=10.2u to=10.5u
let cmp_pct = (($below + $above)/2 - jreg - half)/4e-6*100
echo "cmp_error_pct = $&cmp_pct"

* DRIFT AT CODE 16
alterparam cmp=0
reset
option temp=0
tran 10n 12u
meas tran cold avg i(Vsense) from=10u to=12u
set cold = "$&cold"
option temp=70
tran 10n 12u
meas tran hot avg i(Vsense) from=10u to=12u
let drift = (hot/$cold - 1)*100
echo "drift_pct = $&drift"
.endc
.end
