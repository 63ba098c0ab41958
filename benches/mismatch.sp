* Two-step move at +FS and -FS, for the mismatch samples
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/mismatch.inc
.include $ROOT/benches/core_fixture.inc

.control
save v(vout)
tran 1n $&prog_stop 0 10n
wrdata wave.txt v(vout)
.endc
.end
