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
C {opin.sym} -400 -40 0 0 {name=p5 lab=vout}
C {ape_tia_stage.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -100 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -80 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -80 -60 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} -80 -40 0 0 {name=l4 lab=in}
C {lab_pin.sym} -80 -20 0 0 {name=l5 lab=vout}
T {common-source stage with J load} -40 30 0 0 0.2 0.2 {}
C {ape_tia_feedback.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 220 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -80 0 0 {name=l7 lab=vout}
C {lab_pin.sym} 220 -60 0 0 {name=l8 lab=vss}
T {Rf with Cf across it} 260 -10 0 0 0.2 0.2 {}
