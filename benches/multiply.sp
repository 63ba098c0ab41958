* Multiplier at 1/2, 1/4 and 1/8 through the core, read out through the transimpedance stage
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/multiply.inc
.include $ROOT/benches/core_fixture.inc

.save v(vout) v(xcore.xmult.gm) v(xcore.bus) v(xcore.xmult.dump) v(xcore.xmult.vbm) v(vbp) v(xcore.vcn) v(xcore.xmult.vcm)

.control
wrdata wave.txt v(vout) v(xcore.xmult.gm) v(xcore.bus) v(xcore.xmult.dump) v(xcore.xmult.vbm) v(vbp) v(xcore.vcn) v(xcore.xmult.vcm)
.endc
.end
