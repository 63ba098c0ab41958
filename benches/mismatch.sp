* Two-step move at +FS and -FS on the drawn bank and multiplier with the readout, for the mismatch samples
.include $ROOT/benches/model_fixture.inc
.include $ROOT/build/programs/mismatch.inc

.save i(vsense)

.control
set num_threads=1
tran 1n $&prog_stop 0 10n
wrdata wave.txt i(vsense)
.endc
.end
