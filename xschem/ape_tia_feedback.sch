v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -100 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=f1}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R2 w=0.5e-6 l=49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=f1}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=f2}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R3 w=0.5e-6 l=49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=f2}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=f3}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R4 w=0.5e-6 l=49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=f3}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=f4}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R5 w=0.5e-6 l=49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=f4}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=f5}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R6 w=0.5e-6 l=49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=f5}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=out}
T {Rf 150k in six 25k segments to spread the poly's substrate capacitance along Rf} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CF model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} 700 30 0 0 {name=l14 lab=out}
T {Cf 120f for phase margin at 4J, bottom plate on out to keep its substrate load off in} 740 -10 0 0 0.2 0.2 {}
