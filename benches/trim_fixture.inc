* REFERENCE, TRIM AND COMPARATOR
xref vdd 0 vpref ape_ref
xdac vdd 0 vpref t0 t1 t2 t3 t4 srch vbn vbn vbp ihalf ape_trimdac
vhalf ihalf cin 0
xcmp vdd 0 vbp vcp cin srch az cmp ape_cmp
xlogic vdd 0 clk rst_n cmp t0 t1 t2 t3 t4 srch az done ape_logic
xwire_done done 0 cparasitic c=20f

.include $ROOT/benches/bank_idle.inc
.include $ROOT/benches/j_replica.inc

* BENCH CURRENT
ibench cin 0 dc 4u
rbench cin 0 100meg
