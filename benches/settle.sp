* Write settling: a 250 ns write against a 2 us write, both full-scale steps
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/settle.inc
.include $ROOT/benches/core_fixture.inc

.save v(vout)

.control
wrdata wave.txt v(vout)
.endc
.end
