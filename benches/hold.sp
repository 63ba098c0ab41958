* Hold: two unchained reads 5 us apart while the bus serves other registers
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/hold.inc
.include $ROOT/benches/core_fixture.inc

.save v(vout) v(xcore.xbank.xr0_g)

.control
wrdata wave.txt v(vout) v(xcore.xbank.xr0_g)
.endc
.end
