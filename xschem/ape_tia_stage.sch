v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -60 0 0 {name=p4 lab=in}
C {opin.sym} -400 -40 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=2u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {two J sources: 2J fixes the bias, so gm does not follow the supply; 2J rather than 4J for power, since the regulated registers no longer need a stiff read bus} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {two memory devices at 2J: in sits at the memory Vgs at J, and 1/gm of 12 kohm holds the bus within 60 mV over +-FS} 60 190 0 0 0.2 0.2 {}
