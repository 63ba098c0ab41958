* REFERENCE, TRIM AND COMPARATOR
xref vdd 0 vpref ape_ref
xdac vdd 0 vpref t0 t1 t2 t3 t4 srch vbn vbn vbp ihalf ape_trimdac
vhalf ihalf cin 0
xcmp vdd 0 vbp cin srch az cmp ape_cmp
xlogic vdd 0 clk rst_n cmp t0 t1 t2 t3 t4 srch az done ape_logic
xwire_done done 0 cparasitic c=20f

* J REPLICA
* A J source of the registers' own geometry, its drain held at the bus voltage, reads the trimmed J (Iref)
xjrep jrep vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 m=1
vjrep jrep 0 0.4

* BENCH CURRENT
ibench cin 0 dc 4u
rbench cin 0 100meg
