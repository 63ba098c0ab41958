* Seeded random program of moves, sums and multiplies, every result read out against exact arithmetic
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/random_program.inc
.include $ROOT/benches/core_fixture.inc

.save v(vout)

.control
wrdata wave.txt v(vout)
.endc
.end
