* Two-step move at +FS and -FS, for the mismatch samples
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/mismatch.inc
.include $ROOT/benches/core_fixture.inc

.save v(vout)

.control
wrdata wave.txt v(vout)
.endc
.end
