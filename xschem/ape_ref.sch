v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CURRENT REFERENCE} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {opin.sym} -700 -360 0 0 {name=p3 lab=vpref}
T {WEAK-INVERSION PAIR AND CASCODES} -100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=x1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak inversion at 1 uA, L 4u against DIBL} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=x2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=x1}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=nr}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {K = 4 fingers of M1} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=n1c}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=n1c}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=x1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {diode cascode, sets M2 drain near M1 drain} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vpref}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=n1c}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=x2}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {cascode, keeps VDD off the pair} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=60.35e-6 model=rsil body=vss spiceprefix=X b=58 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=vss}
T {about 48 kohm, TC of rsil cancels the PTAT slope} 1140 60 0 0 0.2 0.2 {}
T {PMOS MIRROR} -100 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=5u w=12.5u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=vpref}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=n1c}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=vdd}
T {25 DAC unit fingers, 1 uA} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M4 l=5u w=12.5u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=vpref}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=vpref}
C {lab_pin.sym} 320 400 0 1 {name=l26 lab=vdd}
T {25 DAC unit fingers, 1 uA} 240 460 0 0 0.2 0.2 {}
T {START-UP} -100 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MC l=5u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l28 lab=vpref}
C {lab_pin.sym} 20 830 0 1 {name=l29 lab=sx}
C {lab_pin.sym} 20 800 0 1 {name=l30 lab=vdd}
T {two units, outruns MR once the core conducts} -60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MR l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l31 lab=sx}
C {lab_pin.sym} 280 800 0 0 {name=l32 lab=st}
C {lab_pin.sym} 320 830 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l34 lab=vss}
T {weak latch pull-down, off once started} 240 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l35 lab=sx}
C {lab_pin.sym} 600 830 0 1 {name=l36 lab=vss}
T {holds sx low during the supply ramp} 540 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MIP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l38 lab=sx}
C {lab_pin.sym} 820 830 0 1 {name=l39 lab=st}
C {lab_pin.sym} 820 800 0 1 {name=l40 lab=vdd}
T {latch inverter} 740 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MIN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l41 lab=st}
C {lab_pin.sym} 1080 800 0 0 {name=l42 lab=sx}
C {lab_pin.sym} 1120 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1120 800 0 1 {name=l44 lab=vss}
T {latch inverter} 1040 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MS l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l45 lab=vpref}
C {lab_pin.sym} 1380 800 0 0 {name=l46 lab=st}
C {lab_pin.sym} 1420 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l48 lab=vss}
T {pulls vpref low until MC trips the latch} 1340 860 0 0 0.2 0.2 {}
