* J AS A REGISTER GETS IT
* A J source of the register geometry behind a copy of the register's drain cascode on vcp, its drain at the
* bus level, reads the trimmed J (Iref)
xjrep jsrc vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 m=1
xjcas jrep vcp jsrc vdd sg13_lv_pmos w=1u l=0.25u ng=1 m=1
Vjrep jrep 0 0.4
