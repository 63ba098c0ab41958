v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FINE HALF} -200 -250 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=bus}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=vcn}
C {iopin.sym} -400 -40 0 0 {name=p99 lab=vcp}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=c}
C {ipin.sym} -400 0 0 0 {name=p8 lab=cb}
C {ipin.sym} -400 20 0 0 {name=p9 lab=s}
C {ipin.sym} -400 40 0 0 {name=p10 lab=sb}
C {ipin.sym} -400 60 0 0 {name=p11 lab=r}
C {ipin.sym} -400 80 0 0 {name=p12 lab=rb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MJ l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=js}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MS l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=js}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=sg}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=d}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=d}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=m}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MM l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=m}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=g}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l17 lab=g}
C {lab_pin.sym} 200 430 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=d}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=c}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=bus}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=cb}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=bus}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l27 lab=g}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=s}
C {lab_pin.sym} 420 430 0 0 {name=l29 lab=bus}
C {lab_pin.sym} 420 400 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l31 lab=g}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=sb}
C {lab_pin.sym} 620 430 0 0 {name=l33 lab=bus}
C {lab_pin.sym} 620 400 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l35 lab=g}
C {lab_pin.sym} 780 400 0 0 {name=l36 lab=r}
C {lab_pin.sym} 820 430 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 820 400 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MRP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l39 lab=g}
C {lab_pin.sym} 980 400 0 0 {name=l40 lab=rb}
C {lab_pin.sym} 1020 430 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 1020 400 0 0 {name=l42 lab=vdd}
T {J/2: two fingers of the J source; J/2 rather than J/4 doubles the half's gm, so the fine step settles in time at -FS (fs_hot) with the drawn bus} 45 -50 0 0 0.2 0.2 {}
T {half of the register cascode} 45 150 0 0 0.2 0.2 {}
T {memory density at J/2, so the bus stays at the memory Vgs in the fine step} 45 440 0 0 0.2 0.2 {}
T {150 fF: switch leakage at 70 C moves the held correction under 0.5 mV in 500 ns} 245 370 0 0 0.2 0.2 {}
T {bus switch: carries only the correction, so the registers' old 0.5 um nMOS is enough} 445 -50 0 0 0.2 0.2 {}
T {drain switch and cascode: half of the register's, at the same density} 245 -50 0 0 0.2 0.2 {}
T {sample switch: small, so its charge on g stays small} 445 450 0 0 0.2 0.2 {}
T {reset to the half-replica bias gives J/4} 845 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MDN l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=g}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=sb}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=g}
C {lab_pin.sym} 420 600 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MDP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l47 lab=g}
C {lab_pin.sym} 580 600 0 0 {name=l48 lab=s}
C {lab_pin.sym} 620 630 0 0 {name=l49 lab=g}
C {lab_pin.sym} 620 600 0 0 {name=l50 lab=vdd}
T {nMOS dummy at half the width but 0.2 um long, because more than half of the switch's channel charge lands on g} 445 650 0 0 0.2 0.2 {}
T {pMOS dummy at half the width and the switch's length} 645 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l701 lab=vcp}
C {lab_pin.sym} -20 -250 0 0 {name=l702 lab=c}
C {lab_pin.sym} 20 -220 0 0 {name=l703 lab=sg}
C {lab_pin.sym} 20 -250 0 0 {name=l704 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MGP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l705 lab=vcp}
C {lab_pin.sym} 180 -250 0 0 {name=l706 lab=cb}
C {lab_pin.sym} 220 -220 0 0 {name=l707 lab=sg}
C {lab_pin.sym} 220 -250 0 0 {name=l708 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MGU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l709 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l710 lab=c}
C {lab_pin.sym} 420 -220 0 0 {name=l711 lab=sg}
C {lab_pin.sym} 420 -250 0 0 {name=l712 lab=vdd}
T {cascode gate switches: vcp while connected, VDD while off; minimum size, they only charge the cascode gate} 45 -300 0 0 0.2 0.2 {}
