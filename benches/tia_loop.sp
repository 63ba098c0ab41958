TIA loop gain with bus and column loads

vdd vdd 0 {vdd}

* BIAS
Ibias vbp 0 1u
Rbias vbp 0 1g
XMB vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1

* BROKEN LOOP
* The probe opens the loop at the input gate for AC only, so the DC point stays the closed loop's.
* Tian's method takes one AC run with its voltage source and one with its current source.
Xstage vdd 0 vbp gate vout ape_tia_stage
Xfeedback in vout 0 ape_tia_feedback
Vprobe in gate 0 ac 0
Iprobe 0 gate 0 ac 0
XSN in vdd bus 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSP in 0 bus vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCbus bus 0 cparasitic c=300f
XCout vout 0 cparasitic c=500f

* CLOSED LOOP
Iclosed_bias closed_vbp 0 1u
Rclosed_bias closed_vbp 0 1g
XMB2 closed_vbp closed_vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
Xtia vdd 0 closed_vbp closed_in closed_vout ape_tia
XSN2 closed_in vdd closed_switch 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSP2 closed_in 0 closed_switch vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Vsense closed_bus closed_switch 0
XCbus2 closed_bus 0 cparasitic c=300f
XCout2 closed_vout 0 cparasitic c=500f
Iin 0 closed_bus 0 ac 1
Rsource closed_bus 0 1g

.control
save v(in) v(gate) v(vout) v(closed_vout) i(vprobe) i(vsense)
op
let vout0_v = v(closed_vout)
print vout0_v

* VOLTAGE INJECTION
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 1k 1g
let transimpedance = mag(v(closed_vout)/i(vsense))/1e3
meas ac gain_kohm find transimpedance at=10k
let tv = -v(in)/v(gate)
set voltage_run = $curplot

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 1g
let ti = -i(vprobe)/(i(vprobe) + 1)

* LOOP GAIN
* Sign chosen so that the loop gain is positive at DC
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
let mhz = real(frequency)/1e6
meas ac phase_margin_deg find margin when loop_db=0 fall=1
meas ac unity_gain_mhz find mhz when loop_db=0 fall=1

* SAVED LOOP
let loop_phase_deg = 180/pi*cph(loop)
wrdata loop.txt loop_db loop_phase_deg
.endc
.end
