
Vsupply vdd 0 pwl(0 0 1u {vdd})

* BIAS
xref vdd 0 vpref ape_ref
xdac vdd 0 vpref t0 t1 t2 t3 t4 srch vbn vbn vbp ihalf ape_trimdac
.include $ROOT/benches/j_replica.inc
xcmp vdd 0 vbp vcp ihalf srch srch cmp ape_cmp
Vsrch srch 0 0

* TRIM CODE
Vt0 t0_drive 0 0
Rt0 t0_drive t0 1k
Vt1 t1_drive 0 0
Rt1 t1_drive t1 1k
Vt2 t2_drive 0 0
Rt2 t2_drive t2 1k
Vt3 t3_drive 0 0
Rt3 t3_drive t3 1k
Vt4 t4_drive 0 {vdd}
Rt4 t4_drive t4 1k

* CORE AND READOUT
xcore vdd 0 iin tia_in vbp vcp w0 w1 w2 w3 w4 w5 r0 r1 r2 r3 r4 r5 fa_smp fa_rst fa_on fb_smp fb_rst fb_on
+ mw m2 m4 m8 men s_in s_ro flag cw ape_core
xtia vdd 0 vbp tia_in vout ape_tia
Cvout vout 0 0.5p


.save i(vjrep)
.csparam supply={vdd}

.control
set num_threads=1

* TRIM
* The run starts from the supply ramp, so no operating point with floating gates is needed. J at the middle
* code gives the DAC's full scale at 8 us, and the code nearest 4 uA follows from the gain law.
stop when time = 8u
tran 1n $&prog_stop 0 10n
let iref_mid = i(vjrep)[length(i(vjrep)) - 1]
let code = floor((4e-6 / iref_mid * (0.693 + 16 * 0.01975) - 0.693) / 0.01975 + 0.5)
let code = code * (code gt 0)
let code = code - (code - 31) * (code gt 31)
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit4 = floor(code / 16)
alter vt0 dc = bit0 * supply
alter vt1 dc = bit1 * supply
alter vt2 dc = bit2 * supply
alter vt3 dc = bit3 * supply
alter vt4 dc = bit4 * supply
echo "iref_mid $&iref_mid" > bias.txt
echo "code $&code" >> bias.txt
resume
meas tran iref find i(vjrep) at=9.9u
echo "iref $&iref" >> bias.txt
.endc
