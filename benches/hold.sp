* Hold: two unchained reads 5 us apart while the bus serves other registers
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/hold.inc
.include $ROOT/benches/core_fixture.inc

* TOLERANCE
* At tt and 70 C this reltol moved the droop by 0.0005% FS from the sign-off's 1e-4, in 40% less CPU.
.option reltol=3e-4

.save v(vout) v(xcore.xbank.xr0_g)

.control
wrdata wave.txt v(vout) v(xcore.xbank.xr0_g)
.endc
.end
