.subckt ape_top vdd vss iin vout ibench clk rst_n w0 w1 w2 w3 w4 w5 r0 r1 r2 r3 r4 r5
+ fa_smp fa_rst fa_on fb_smp fb_rst fb_on mw m2 m4 m8 men s_in s_ro flag cw trim0 trim1 trim2 trim3 trim4 done

* BIAS AND TRIM
* The DAC output feeds its own vbn diode, and the half-step unit joins the comparator node
* The comparator's copy of J takes the registers' drain cascode bias from the core
xref vdd vss vpref ape_ref
xdac vdd vss vpref trim0 trim1 trim2 trim3 trim4 srch vbn vbn vbp ibench ape_trimdac
xcmp vdd vss vbp vcp ibench srch az cmp ape_cmp
xlogic vdd vss clk rst_n cmp trim0 trim1 trim2 trim3 trim4 srch az done ape_logic

* CORE AND READOUT
xcore vdd vss iin tia_in vbp vcp w0 w1 w2 w3 w4 w5 r0 r1 r2 r3 r4 r5 fa_smp fa_rst fa_on fb_smp fb_rst fb_on
+ mw m2 m4 m8 men s_in s_ro flag cw ape_core
xtia vdd vss vbp tia_in vout ape_tia
.ends ape_top
