* Recovery of J at the coarse sample after idle and after busy instructions, seen by a J source replica
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/recovery.inc
.include $ROOT/benches/core_fixture.inc

.save v(vout) i(vjrep)

.control
wrdata wave.txt v(vout) i(vjrep)
.endc
.end
