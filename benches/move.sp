* Two-step move A to C to B through the core, read out through the transimpedance stage
.include $ROOT/spice/ape_core.spice
.include $ROOT/build/programs/move.inc
.include $ROOT/benches/core_fixture.inc

* TOLERANCE
* At tt (schematic) this reltol moved each figure by at most 0.03% FS from the sign-off's 1e-4 and took 30% less
* CPU. At ss_cold (extracted) it read the chained move 0.09% FS and the unchained move 0.12% FS worse.
.option reltol=3e-4

.save v(vout) v(xcore.xbank.xfb_g) v(xcore.bus)

.control
wrdata wave.txt v(vout) v(xcore.xbank.xfb_g) v(xcore.bus)
.endc
.end
