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
C {ipin.sym} -600 -260 0 0 {name=p8 lab=sw}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=swb}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=sh}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=shb}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=sq}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=sqb}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=se}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=seb}
T {Every unit and the dump source stay on between instructions, because switching the 15 pMOS drains between VDD and the bus kicked vbp, and every J source on it, for several hundred ns.} -600 -60 0 0 0.2 0.2 {}
T {WRITE GROUP, 8 UNITS} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nw}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MC0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=nw}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=uw}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=uw}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=gm}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=nw}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=nw}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=uw}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=uw}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=gm}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=nw}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MC2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=nw}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=uw}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l33 lab=uw}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=gm}
C {lab_pin.sym} 420 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=nw}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MC3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=nw}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=uw}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=uw}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=gm}
C {lab_pin.sym} 620 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=nw}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MC4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l53 lab=nw}
C {lab_pin.sym} 780 200 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 820 230 0 0 {name=l55 lab=uw}
C {lab_pin.sym} 820 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=uw}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=gm}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1020 30 0 0 {name=l63 lab=nw}
C {lab_pin.sym} 1020 0 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MC5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l65 lab=nw}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 1020 230 0 0 {name=l67 lab=uw}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=uw}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=gm}
C {lab_pin.sym} 1020 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l75 lab=nw}
C {lab_pin.sym} 1220 0 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MC6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l77 lab=nw}
C {lab_pin.sym} 1180 200 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 1220 230 0 0 {name=l79 lab=uw}
C {lab_pin.sym} 1220 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN6 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=uw}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=gm}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1420 30 0 0 {name=l87 lab=nw}
C {lab_pin.sym} 1420 0 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MC7 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l89 lab=nw}
C {lab_pin.sym} 1380 200 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 1420 230 0 0 {name=l91 lab=uw}
C {lab_pin.sym} 1420 200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MN7 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l93 lab=uw}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=gm}
C {lab_pin.sym} 1420 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=vss}
T {pMOS unit: J/8 at vbp, L 4u for output resistance} 45 -45 0 0 0.2 0.2 {}
T {cascode per unit, so every group has the same cascode; wide and long, so the unit drain sits near 0.23 V and hardly moves with the bus between write and read} 45 235 0 0 0.2 0.2 {}
T {nMOS unit: L 2u puts its Vgs at J/8 on the memory's at J (tt), so a write holds the bus where the registers are read; 0.3 um2 for little gate leakage} 45 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MBNw l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l97 lab=nw}
C {lab_pin.sym} 1780 0 0 0 {name=l98 lab=sw}
C {lab_pin.sym} 1820 30 0 0 {name=l99 lab=bus}
C {lab_pin.sym} 1820 0 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MBPw l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l101 lab=nw}
C {lab_pin.sym} 1980 0 0 0 {name=l102 lab=swb}
C {lab_pin.sym} 2020 30 0 0 {name=l103 lab=bus}
C {lab_pin.sym} 2020 0 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MDNw l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l105 lab=nw}
C {lab_pin.sym} 1780 200 0 0 {name=l106 lab=swb}
C {lab_pin.sym} 1820 230 0 0 {name=l107 lab=dump}
C {lab_pin.sym} 1820 200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MDPw l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l109 lab=nw}
C {lab_pin.sym} 1980 200 0 0 {name=l110 lab=sw}
C {lab_pin.sym} 2020 230 0 0 {name=l111 lab=dump}
C {lab_pin.sym} 2020 200 0 0 {name=l112 lab=vdd}
T {steering: the group sits on the bus while selected and on the dump otherwise, so no unit ever turns off; transmission gates conduct over the whole bus range} 1845 -45 0 0 0.2 0.2 {}
T {HALF GROUP, 4 UNITS} 0 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 20 730 0 0 {name=l115 lab=nh}
C {lab_pin.sym} 20 700 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MC8 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l117 lab=nh}
C {lab_pin.sym} -20 900 0 0 {name=l118 lab=vcn}
C {lab_pin.sym} 20 930 0 0 {name=l119 lab=uh}
C {lab_pin.sym} 20 900 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN8 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l121 lab=uh}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=gm}
C {lab_pin.sym} 20 1130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MP9 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 220 730 0 0 {name=l127 lab=nh}
C {lab_pin.sym} 220 700 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MC9 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l129 lab=nh}
C {lab_pin.sym} 180 900 0 0 {name=l130 lab=vcn}
C {lab_pin.sym} 220 930 0 0 {name=l131 lab=uh}
C {lab_pin.sym} 220 900 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MN9 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l133 lab=uh}
C {lab_pin.sym} 180 1100 0 0 {name=l134 lab=gm}
C {lab_pin.sym} 220 1130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MP10 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 420 730 0 0 {name=l139 lab=nh}
C {lab_pin.sym} 420 700 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MC10 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l141 lab=nh}
C {lab_pin.sym} 380 900 0 0 {name=l142 lab=vcn}
C {lab_pin.sym} 420 930 0 0 {name=l143 lab=uh}
C {lab_pin.sym} 420 900 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MN10 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l145 lab=uh}
C {lab_pin.sym} 380 1100 0 0 {name=l146 lab=gm}
C {lab_pin.sym} 420 1130 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MP11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=l150 lab=vbp}
C {lab_pin.sym} 620 730 0 0 {name=l151 lab=nh}
C {lab_pin.sym} 620 700 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MC11 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l153 lab=nh}
C {lab_pin.sym} 580 900 0 0 {name=l154 lab=vcn}
C {lab_pin.sym} 620 930 0 0 {name=l155 lab=uh}
C {lab_pin.sym} 620 900 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MN11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l157 lab=uh}
C {lab_pin.sym} 580 1100 0 0 {name=l158 lab=gm}
C {lab_pin.sym} 620 1130 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l160 lab=vss}
T {units and cascodes as in the write group} 45 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MBNh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l161 lab=nh}
C {lab_pin.sym} 1780 700 0 0 {name=l162 lab=sh}
C {lab_pin.sym} 1820 730 0 0 {name=l163 lab=bus}
C {lab_pin.sym} 1820 700 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MBPh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l165 lab=nh}
C {lab_pin.sym} 1980 700 0 0 {name=l166 lab=shb}
C {lab_pin.sym} 2020 730 0 0 {name=l167 lab=bus}
C {lab_pin.sym} 2020 700 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MDNh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l169 lab=nh}
C {lab_pin.sym} 1780 900 0 0 {name=l170 lab=shb}
C {lab_pin.sym} 1820 930 0 0 {name=l171 lab=dump}
C {lab_pin.sym} 1820 900 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MDPh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l173 lab=nh}
C {lab_pin.sym} 1980 900 0 0 {name=l174 lab=sh}
C {lab_pin.sym} 2020 930 0 0 {name=l175 lab=dump}
C {lab_pin.sym} 2020 900 0 0 {name=l176 lab=vdd}
T {QUARTER GROUP, 2 UNITS} 0 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP12 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l178 lab=vbp}
C {lab_pin.sym} 20 1430 0 0 {name=l179 lab=nq}
C {lab_pin.sym} 20 1400 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MC12 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l181 lab=nq}
C {lab_pin.sym} -20 1600 0 0 {name=l182 lab=vcn}
C {lab_pin.sym} 20 1630 0 0 {name=l183 lab=uq}
C {lab_pin.sym} 20 1600 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN12 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l185 lab=uq}
C {lab_pin.sym} -20 1800 0 0 {name=l186 lab=gm}
C {lab_pin.sym} 20 1830 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MP13 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 180 1400 0 0 {name=l190 lab=vbp}
C {lab_pin.sym} 220 1430 0 0 {name=l191 lab=nq}
C {lab_pin.sym} 220 1400 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MC13 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l193 lab=nq}
C {lab_pin.sym} 180 1600 0 0 {name=l194 lab=vcn}
C {lab_pin.sym} 220 1630 0 0 {name=l195 lab=uq}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MN13 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l197 lab=uq}
C {lab_pin.sym} 180 1800 0 0 {name=l198 lab=gm}
C {lab_pin.sym} 220 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l200 lab=vss}
T {units and cascodes as in the write group} 45 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MBNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l201 lab=nq}
C {lab_pin.sym} 1780 1400 0 0 {name=l202 lab=sq}
C {lab_pin.sym} 1820 1430 0 0 {name=l203 lab=bus}
C {lab_pin.sym} 1820 1400 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MBPq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l205 lab=nq}
C {lab_pin.sym} 1980 1400 0 0 {name=l206 lab=sqb}
C {lab_pin.sym} 2020 1430 0 0 {name=l207 lab=bus}
C {lab_pin.sym} 2020 1400 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MDNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l209 lab=nq}
C {lab_pin.sym} 1780 1600 0 0 {name=l210 lab=sqb}
C {lab_pin.sym} 1820 1630 0 0 {name=l211 lab=dump}
C {lab_pin.sym} 1820 1600 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MDPq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l213 lab=nq}
C {lab_pin.sym} 1980 1600 0 0 {name=l214 lab=sq}
C {lab_pin.sym} 2020 1630 0 0 {name=l215 lab=dump}
C {lab_pin.sym} 2020 1600 0 0 {name=l216 lab=vdd}
T {EIGHTH GROUP, 1 UNIT} 0 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MP14 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l218 lab=vbp}
C {lab_pin.sym} 20 2130 0 0 {name=l219 lab=ne}
C {lab_pin.sym} 20 2100 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MC14 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l221 lab=ne}
C {lab_pin.sym} -20 2300 0 0 {name=l222 lab=vcn}
C {lab_pin.sym} 20 2330 0 0 {name=l223 lab=ue}
C {lab_pin.sym} 20 2300 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MN14 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l225 lab=ue}
C {lab_pin.sym} -20 2500 0 0 {name=l226 lab=gm}
C {lab_pin.sym} 20 2530 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l228 lab=vss}
T {units and cascodes as in the write group} 45 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MBNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l229 lab=ne}
C {lab_pin.sym} 1780 2100 0 0 {name=l230 lab=se}
C {lab_pin.sym} 1820 2130 0 0 {name=l231 lab=bus}
C {lab_pin.sym} 1820 2100 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=MBPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l233 lab=ne}
C {lab_pin.sym} 1980 2100 0 0 {name=l234 lab=seb}
C {lab_pin.sym} 2020 2130 0 0 {name=l235 lab=bus}
C {lab_pin.sym} 2020 2100 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2300 0 0 {name=MDNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 0 {name=l237 lab=ne}
C {lab_pin.sym} 1780 2300 0 0 {name=l238 lab=seb}
C {lab_pin.sym} 1820 2330 0 0 {name=l239 lab=dump}
C {lab_pin.sym} 1820 2300 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2300 0 0 {name=MDPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 0 {name=l241 lab=ne}
C {lab_pin.sym} 1980 2300 0 0 {name=l242 lab=se}
C {lab_pin.sym} 2020 2330 0 0 {name=l243 lab=dump}
C {lab_pin.sym} 2020 2300 0 0 {name=l244 lab=vdd}
T {DUMP} 0 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MDJ1 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l246 lab=vbp}
C {lab_pin.sym} 20 2830 0 0 {name=l247 lab=dump}
C {lab_pin.sym} 20 2800 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MDJ2 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 180 2800 0 0 {name=l250 lab=vbp}
C {lab_pin.sym} 220 2830 0 0 {name=l251 lab=dump}
C {lab_pin.sym} 220 2800 0 0 {name=l252 lab=vdd}
T {2J from vbp, the vbp diode's geometry} 45 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MDD1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l253 lab=dump}
C {lab_pin.sym} -20 3000 0 0 {name=l254 lab=dump}
C {lab_pin.sym} 20 3030 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MDD2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l257 lab=dump}
C {lab_pin.sym} 180 3000 0 0 {name=l258 lab=dump}
C {lab_pin.sym} 220 3030 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 220 3000 0 0 {name=l260 lab=vss}
T {2J diode at the memory density: idle units dump up to 15/8 FS into it, which keeps each device between 2 and 6 uA and the dump within the bus range} 45 3035 0 0 0.2 0.2 {}
T {GATE} 0 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MGN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l261 lab=gm}
C {lab_pin.sym} -20 3300 0 0 {name=l262 lab=mw}
C {lab_pin.sym} 20 3330 0 0 {name=l263 lab=bus}
C {lab_pin.sym} 20 3300 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3300 0 0 {name=MGP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=l265 lab=gm}
C {lab_pin.sym} 180 3300 0 0 {name=l266 lab=mwb}
C {lab_pin.sym} 220 3330 0 0 {name=l267 lab=bus}
C {lab_pin.sym} 220 3300 0 0 {name=l268 lab=vdd}
T {gate switch at minimum width, since no fine step removes its charge from gm} 245 3255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3330 0 0 {name=CM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 3300 0 0 {name=l269 lab=gm}
C {lab_pin.sym} 600 3360 0 0 {name=l270 lab=vss}
T {0.6 pF with the bus keeps the write within 40 ns at 2 uA} 645 3315 0 0 0.2 0.2 {}
