* Whole APE from power-up: trim search, then the instruction program
.include $ROOT/spice/ape_logic.spice
.include $ROOT/spice/ape_core.spice
.include $ROOT/spice/ape_top.spice
.include $ROOT/build/programs/top.inc

* TOLERANCE
* Results are judged to 3% FS. At tt this reltol moved the worst result by 0.02% FS and the flag change by
* 0.002% FS from the sign-off's 1e-4, and took a third less CPU.
.option reltol=3e-4

* SUPPLY, CLOCK AND RESET
Vsupply vdd 0 pwl(0 0 1u {vdd})
Vclk clk_drive 0 pulse(0 {vdd} 1.25u 1n 1n 249n 500n)
Rclk clk_drive clk 1k
Vrst rst_drive 0 pwl(0 0 2u 0 2.002u {vdd})
Rrst rst_drive rst_n 1k

* BENCH CURRENT FOR THE SEARCH
Ibench ibench 0 dc 4u
Rbench ibench 0 100meg

xdut vdd 0 iin vout ibench clk rst_n w0 w1 w2 w3 w4 w5 r0 r1 r2 r3 r4 r5 fa_smp fa_rst fa_on fb_smp fb_rst fb_on
+ mw m2 m4 m8 men s_in s_ro flag cw trim0 trim1 trim2 trim3 trim4 done ape_top
Cvout vout 0 0.5p
Cdone done 0 20f
Ctrim0 trim0 0 20f
Ctrim1 trim1 0 20f
Ctrim2 trim2 0 20f
Ctrim3 trim3 0 20f
Ctrim4 trim4 0 20f

.control
set num_threads=1
save v(vout) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.xcore.bus)
tran 1n $&prog_stop 0 10n
wrdata wave.txt v(vout) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.xcore.bus)
.endc
.end
