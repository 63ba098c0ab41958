* Supply power over a repeating move sequence with every register holding full scale
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/power.inc
.include $ROOT/benches/core_fixture.inc

.save v(vout) i(vsupply)

.control
wrdata wave.txt v(vout) i(vsupply)
.endc
.end
