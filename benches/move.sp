* Two-step move A to C to B through the core, read out through the transimpedance stage
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/move.inc
.include $ROOT/benches/core_fixture.inc

.save v(vout) v(xcore.xbank.xfb_g) v(xcore.bus)

.control
wrdata wave.txt v(vout) v(xcore.xbank.xfb_g) v(xcore.bus)
.endc
.end
