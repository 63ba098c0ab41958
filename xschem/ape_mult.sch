v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MULTIPLIER} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=bus}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=vbp}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vcn}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=mw}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=mwb}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=act}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=actb}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=sw}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=swb}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=dw}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=dwb}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=sh}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=shb}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=dh}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=dhb}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=sq}
C {ipin.sym} -600 -40 0 0 {name=p19 lab=sqb}
C {ipin.sym} -600 -20 0 0 {name=p20 lab=dq}
C {ipin.sym} -600 0 0 0 {name=p21 lab=dqb}
C {ipin.sym} -600 20 0 0 {name=p22 lab=se}
C {ipin.sym} -600 40 0 0 {name=p23 lab=seb}
C {ipin.sym} -600 60 0 0 {name=p24 lab=de}
C {ipin.sym} -600 80 0 0 {name=p25 lab=deb}
T {WRITE GROUP, 8 UNITS} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=jw}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN0 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=uw}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=gm}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=jw}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=uw}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=gm}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 420 -270 0 0 {name=l19 lab=jw}
C {lab_pin.sym} 420 -300 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=uw}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=gm}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 620 -270 0 0 {name=l27 lab=jw}
C {lab_pin.sym} 620 -300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=uw}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=gm}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 820 -270 0 0 {name=l35 lab=jw}
C {lab_pin.sym} 820 -300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN4 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l37 lab=uw}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=gm}
C {lab_pin.sym} 820 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1020 -270 0 0 {name=l43 lab=jw}
C {lab_pin.sym} 1020 -300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN5 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l45 lab=uw}
C {lab_pin.sym} 980 100 0 0 {name=l46 lab=gm}
C {lab_pin.sym} 1020 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1220 -270 0 0 {name=l51 lab=jw}
C {lab_pin.sym} 1220 -300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN6 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l53 lab=uw}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=gm}
C {lab_pin.sym} 1220 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MP7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1420 -270 0 0 {name=l59 lab=jw}
C {lab_pin.sym} 1420 -300 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN7 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l61 lab=uw}
C {lab_pin.sym} 1380 100 0 0 {name=l62 lab=gm}
C {lab_pin.sym} 1420 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l64 lab=vss}
T {pMOS unit: J/8 at vbp, the vbp diode finger at twice its length} 45 -345 0 0 0.2 0.2 {}
T {nMOS unit: memory density at J/8, 0.18 um2 each for little gate leakage} 45 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MCw l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l65 lab=nw}
C {lab_pin.sym} 1780 -100 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 1820 -70 0 0 {name=l67 lab=uw}
C {lab_pin.sym} 1820 -100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MSw l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l69 lab=jw}
C {lab_pin.sym} 1780 -300 0 0 {name=l70 lab=actb}
C {lab_pin.sym} 1820 -270 0 0 {name=l71 lab=nw}
C {lab_pin.sym} 1820 -300 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MBNw l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l73 lab=nw}
C {lab_pin.sym} 1980 -300 0 0 {name=l74 lab=sw}
C {lab_pin.sym} 2020 -270 0 0 {name=l75 lab=bus}
C {lab_pin.sym} 2020 -300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MBPw l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l77 lab=nw}
C {lab_pin.sym} 2180 -300 0 0 {name=l78 lab=swb}
C {lab_pin.sym} 2220 -270 0 0 {name=l79 lab=bus}
C {lab_pin.sym} 2220 -300 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MDNw l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l81 lab=nw}
C {lab_pin.sym} 1980 -100 0 0 {name=l82 lab=dw}
C {lab_pin.sym} 2020 -70 0 0 {name=l83 lab=dump}
C {lab_pin.sym} 2020 -100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MDPw l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l85 lab=nw}
C {lab_pin.sym} 2180 -100 0 0 {name=l86 lab=dwb}
C {lab_pin.sym} 2220 -70 0 0 {name=l87 lab=dump}
C {lab_pin.sym} 2220 -100 0 0 {name=l88 lab=vdd}
T {group cascode at the register cascode density} 1845 -55 0 0 0.2 0.2 {}
T {group steered to the bus or to the dump, so every unit stays saturated} 2045 -345 0 0 0.2 0.2 {}
T {HALF GROUP, 4 UNITS} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 20 430 0 0 {name=l91 lab=jh}
C {lab_pin.sym} 20 400 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN8 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l93 lab=uh}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=gm}
C {lab_pin.sym} 20 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MP9 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 220 430 0 0 {name=l99 lab=jh}
C {lab_pin.sym} 220 400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MN9 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=uh}
C {lab_pin.sym} 180 800 0 0 {name=l102 lab=gm}
C {lab_pin.sym} 220 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP10 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 420 430 0 0 {name=l107 lab=jh}
C {lab_pin.sym} 420 400 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MN10 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l109 lab=uh}
C {lab_pin.sym} 380 800 0 0 {name=l110 lab=gm}
C {lab_pin.sym} 420 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 620 430 0 0 {name=l115 lab=jh}
C {lab_pin.sym} 620 400 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN11 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l117 lab=uh}
C {lab_pin.sym} 580 800 0 0 {name=l118 lab=gm}
C {lab_pin.sym} 620 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MCh l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=nh}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=vcn}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=uh}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MSh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l125 lab=jh}
C {lab_pin.sym} 1780 400 0 0 {name=l126 lab=actb}
C {lab_pin.sym} 1820 430 0 0 {name=l127 lab=nh}
C {lab_pin.sym} 1820 400 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MBNh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l129 lab=nh}
C {lab_pin.sym} 1980 400 0 0 {name=l130 lab=sh}
C {lab_pin.sym} 2020 430 0 0 {name=l131 lab=bus}
C {lab_pin.sym} 2020 400 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MBPh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l133 lab=nh}
C {lab_pin.sym} 2180 400 0 0 {name=l134 lab=shb}
C {lab_pin.sym} 2220 430 0 0 {name=l135 lab=bus}
C {lab_pin.sym} 2220 400 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MDNh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l137 lab=nh}
C {lab_pin.sym} 1980 600 0 0 {name=l138 lab=dh}
C {lab_pin.sym} 2020 630 0 0 {name=l139 lab=dump}
C {lab_pin.sym} 2020 600 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MDPh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l141 lab=nh}
C {lab_pin.sym} 2180 600 0 0 {name=l142 lab=dhb}
C {lab_pin.sym} 2220 630 0 0 {name=l143 lab=dump}
C {lab_pin.sym} 2220 600 0 0 {name=l144 lab=vdd}
T {QUARTER GROUP, 2 UNITS} 0 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP12 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 20 1130 0 0 {name=l147 lab=jq}
C {lab_pin.sym} 20 1100 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN12 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l149 lab=uq}
C {lab_pin.sym} -20 1500 0 0 {name=l150 lab=gm}
C {lab_pin.sym} 20 1530 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MP13 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 180 1100 0 0 {name=l154 lab=vbp}
C {lab_pin.sym} 220 1130 0 0 {name=l155 lab=jq}
C {lab_pin.sym} 220 1100 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MN13 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l157 lab=uq}
C {lab_pin.sym} 180 1500 0 0 {name=l158 lab=gm}
C {lab_pin.sym} 220 1530 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MCq l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l161 lab=nq}
C {lab_pin.sym} 1780 1300 0 0 {name=l162 lab=vcn}
C {lab_pin.sym} 1820 1330 0 0 {name=l163 lab=uq}
C {lab_pin.sym} 1820 1300 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MSq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l165 lab=jq}
C {lab_pin.sym} 1780 1100 0 0 {name=l166 lab=actb}
C {lab_pin.sym} 1820 1130 0 0 {name=l167 lab=nq}
C {lab_pin.sym} 1820 1100 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MBNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l169 lab=nq}
C {lab_pin.sym} 1980 1100 0 0 {name=l170 lab=sq}
C {lab_pin.sym} 2020 1130 0 0 {name=l171 lab=bus}
C {lab_pin.sym} 2020 1100 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1100 0 0 {name=MBPq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 0 {name=l173 lab=nq}
C {lab_pin.sym} 2180 1100 0 0 {name=l174 lab=sqb}
C {lab_pin.sym} 2220 1130 0 0 {name=l175 lab=bus}
C {lab_pin.sym} 2220 1100 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MDNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l177 lab=nq}
C {lab_pin.sym} 1980 1300 0 0 {name=l178 lab=dq}
C {lab_pin.sym} 2020 1330 0 0 {name=l179 lab=dump}
C {lab_pin.sym} 2020 1300 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1300 0 0 {name=MDPq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 0 {name=l181 lab=nq}
C {lab_pin.sym} 2180 1300 0 0 {name=l182 lab=dqb}
C {lab_pin.sym} 2220 1330 0 0 {name=l183 lab=dump}
C {lab_pin.sym} 2220 1300 0 0 {name=l184 lab=vdd}
T {EIGHTH GROUP, 1 UNIT} 0 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP14 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l186 lab=vbp}
C {lab_pin.sym} 20 1830 0 0 {name=l187 lab=je}
C {lab_pin.sym} 20 1800 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN14 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l189 lab=ue}
C {lab_pin.sym} -20 2200 0 0 {name=l190 lab=gm}
C {lab_pin.sym} 20 2230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MCe l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l193 lab=ne}
C {lab_pin.sym} 1780 2000 0 0 {name=l194 lab=vcn}
C {lab_pin.sym} 1820 2030 0 0 {name=l195 lab=ue}
C {lab_pin.sym} 1820 2000 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MSe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l197 lab=je}
C {lab_pin.sym} 1780 1800 0 0 {name=l198 lab=actb}
C {lab_pin.sym} 1820 1830 0 0 {name=l199 lab=ne}
C {lab_pin.sym} 1820 1800 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MBNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l201 lab=ne}
C {lab_pin.sym} 1980 1800 0 0 {name=l202 lab=se}
C {lab_pin.sym} 2020 1830 0 0 {name=l203 lab=bus}
C {lab_pin.sym} 2020 1800 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1800 0 0 {name=MBPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l205 lab=ne}
C {lab_pin.sym} 2180 1800 0 0 {name=l206 lab=seb}
C {lab_pin.sym} 2220 1830 0 0 {name=l207 lab=bus}
C {lab_pin.sym} 2220 1800 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MDNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l209 lab=ne}
C {lab_pin.sym} 1980 2000 0 0 {name=l210 lab=de}
C {lab_pin.sym} 2020 2030 0 0 {name=l211 lab=dump}
C {lab_pin.sym} 2020 2000 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2000 0 0 {name=MDPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 0 {name=l213 lab=ne}
C {lab_pin.sym} 2180 2000 0 0 {name=l214 lab=deb}
C {lab_pin.sym} 2220 2030 0 0 {name=l215 lab=dump}
C {lab_pin.sym} 2220 2000 0 0 {name=l216 lab=vdd}
T {DUMP DIODE AND GATE} 0 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MDJ1 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l218 lab=vbp}
C {lab_pin.sym} 20 2630 0 0 {name=l219 lab=jd}
C {lab_pin.sym} 20 2600 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MDJ2 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 180 2600 0 0 {name=l222 lab=vbp}
C {lab_pin.sym} 220 2630 0 0 {name=l223 lab=jd}
C {lab_pin.sym} 220 2600 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MDS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l225 lab=jd}
C {lab_pin.sym} 380 2600 0 0 {name=l226 lab=actb}
C {lab_pin.sym} 420 2630 0 0 {name=l227 lab=dump}
C {lab_pin.sym} 420 2600 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MDD1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l229 lab=dump}
C {lab_pin.sym} -20 2800 0 0 {name=l230 lab=dump}
C {lab_pin.sym} 20 2830 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=MDD2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l233 lab=dump}
C {lab_pin.sym} 180 2800 0 0 {name=l234 lab=dump}
C {lab_pin.sym} 220 2830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 220 2800 0 0 {name=l236 lab=vss}
T {2J diode at the memory density holds the dump near the bus for up to 1.75 FS} 45 2835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l237 lab=gm}
C {lab_pin.sym} 580 2600 0 0 {name=l238 lab=mw}
C {lab_pin.sym} 620 2630 0 0 {name=l239 lab=bus}
C {lab_pin.sym} 620 2600 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MGP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l241 lab=gm}
C {lab_pin.sym} 780 2600 0 0 {name=l242 lab=mwb}
C {lab_pin.sym} 820 2630 0 0 {name=l243 lab=bus}
C {lab_pin.sym} 820 2600 0 0 {name=l244 lab=vdd}
T {gate switch: small, there is no fine step to remove its charge, but 0.3 um keeps the write within 230 ns} 645 2555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2800 0 0 {name=CM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2770 0 0 {name=l245 lab=gm}
C {lab_pin.sym} 1000 2830 0 0 {name=l246 lab=vss}
T {0.6 pF with the bus keeps the write within 40 ns at 2 uA} 1045 2785 0 0 0.2 0.2 {}
