* Sampled-noise estimate of a write: .noise at the coarse and the fine step, integrated on the held gate
.include $ROOT/spice/ape_core.spice

Vsupply vdd 0 {vdd}

* BIAS
* A bench current into a J source diode sets vbp; the reference's start-up has no part in the estimate
Ibias vbp 0 4u
xbias vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 m=1

* CONTROLS
* Coarse step of r0 first; the control block then turns it into the fine step of half a
Vw0 w0 0 {vdd}
Vw1 w1 0 0
Vw2 w2 0 0
Vw3 w3 0 0
Vw4 w4 0 0
Vw5 w5 0 0
Vr0 r0 0 {vdd}
Vr1 r1 0 0
Vr2 r2 0 0
Vr3 r3 0 0
Vr4 r4 0 0
Vr5 r5 0 0
Vfa_smp fa_smp 0 0
Vfa_rst fa_rst 0 0
Vfa_on fa_on 0 0
Vfb_smp fb_smp 0 0
Vfb_rst fb_rst 0 0
Vfb_on fb_on 0 0
Vmw mw 0 0
Vm2 m2 0 0
Vm4 m4 0 0
Vm8 m8 0 0
Vmen men 0 0
Vs_in s_in 0 {vdd}
Vs_ro s_ro 0 0
Vflag flag 0 {vdd}
Vcw cw 0 {vdd}

* INPUT AND CORE
Iin 0 iin dc 0 ac 1
Rin iin 0 1g
xcore vdd 0 iin tia_in vbp vcp w0 w1 w2 w3 w4 w5 r0 r1 r2 r3 r4 r5 fa_smp fa_rst fa_on fb_smp fb_rst fb_on
+ mw m2 m4 m8 men s_in s_ro flag cw ape_core

.control
set num_threads=1
* KLU breaks .noise
option sparse
option itl1=1000 itl2=1000

* COARSE STEP AT +FS
* The memory is a diode on the bus, so the low-frequency gain from the input to the gate is 1/gm
alter iin dc = 2e-6
noise v(xcore.xbank.xr0_g) iin dec 10 1 100g
let gate_uv = onoise_total * 1e6
set coarse_gate = "$&gate_uv"
setplot previous
let gm_us = inoise_spectrum[0] / onoise_spectrum[0] * 1e6
let noise_na = $coarse_gate * gm_us * 1e-3
echo "estimate_coarse_gate_uv = $coarse_gate"
echo "estimate_coarse_gm_us = $&gm_us"
echo "estimate_coarse_na = $&noise_na"

* FINE STEP
* Half a alone takes its own J/4, its state at the end of a fine step that corrects a small error
alter vr0 dc = 0
alter vw0 dc = 0
alter vcw dc = 0
alter vfa_on dc = $&supply
alter vfa_smp dc = $&supply
alter iin dc = 0
noise v(xcore.xbank.xfa_g) iin dec 10 1 100g
let gate_uv = onoise_total * 1e6
set fine_gate = "$&gate_uv"
setplot previous
let gm_us = inoise_spectrum[0] / onoise_spectrum[0] * 1e6
let noise_na = $fine_gate * gm_us * 1e-3
echo "estimate_fine_gate_uv = $fine_gate"
echo "estimate_fine_gm_us = $&gm_us"
echo "estimate_fine_na = $&noise_na"
.endc
.csparam supply={vdd}
.end
