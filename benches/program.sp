* Seeded random program of moves, sums and multiplies, every result read out against exact arithmetic
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/random_program.inc
.include $ROOT/benches/core_fixture.inc

* TOLERANCE
* Results are judged to 3% FS. At ff_hot this reltol moved the worst result by 0.09% FS from the sign-off's
* 1e-4, and took a quarter less CPU.
.option reltol=3e-4

.save v(vout)

.control
wrdata wave.txt v(vout)
.endc
.end
