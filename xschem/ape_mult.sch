v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MULTIPLIER} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -440 0 0 {name=p3 lab=bus}
C {iopin.sym} -600 -420 0 0 {name=p4 lab=vbp}
C {ipin.sym} -600 -400 0 0 {name=p5 lab=mw}
C {ipin.sym} -600 -380 0 0 {name=p6 lab=mwb}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=sw}
C {ipin.sym} -600 -340 0 0 {name=p8 lab=swb}
C {ipin.sym} -600 -320 0 0 {name=p9 lab=sh}
C {ipin.sym} -600 -300 0 0 {name=p10 lab=shb}
C {ipin.sym} -600 -280 0 0 {name=p11 lab=sq}
C {ipin.sym} -600 -260 0 0 {name=p12 lab=sqb}
C {ipin.sym} -600 -240 0 0 {name=p13 lab=se}
C {ipin.sym} -600 -220 0 0 {name=p14 lab=seb}
C {ipin.sym} -600 -200 0 0 {name=p15 lab=men}
C {ipin.sym} -600 -180 0 0 {name=p16 lab=menb}
C {ipin.sym} -600 -160 0 0 {name=p17 lab=pre}
C {ipin.sym} -600 -140 0 0 {name=p18 lab=preb}
T {Outside a multiply sequence men is low: the unit and dump sources are cut at their drains and only the bias branch draws current. Their gates sit on vbm, not vbp, so enabling them kicks no register's J.} -600 -60 0 0 0.2 0.2 {}
T {WRITE GROUP, 8 UNITS} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbm}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pw}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MC0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=nw}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=uw}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=uw}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=gm}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=vbm}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=pw}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MC1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=nw}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=uw}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=uw}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=gm}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=vbm}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=pw}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MC2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=nw}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=uw}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l33 lab=uw}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=gm}
C {lab_pin.sym} 420 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=vbm}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=pw}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MC3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=nw}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=vcm}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=uw}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=uw}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=gm}
C {lab_pin.sym} 620 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=vbm}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=pw}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MC4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l53 lab=nw}
C {lab_pin.sym} 780 200 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 820 230 0 0 {name=l55 lab=uw}
C {lab_pin.sym} 820 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=uw}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=gm}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l62 lab=vbm}
C {lab_pin.sym} 1020 30 0 0 {name=l63 lab=pw}
C {lab_pin.sym} 1020 0 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MC5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l65 lab=nw}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=vcm}
C {lab_pin.sym} 1020 230 0 0 {name=l67 lab=uw}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=uw}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=gm}
C {lab_pin.sym} 1020 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l74 lab=vbm}
C {lab_pin.sym} 1220 30 0 0 {name=l75 lab=pw}
C {lab_pin.sym} 1220 0 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MC6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l77 lab=nw}
C {lab_pin.sym} 1180 200 0 0 {name=l78 lab=vcm}
C {lab_pin.sym} 1220 230 0 0 {name=l79 lab=uw}
C {lab_pin.sym} 1220 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN6 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=uw}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=gm}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l86 lab=vbm}
C {lab_pin.sym} 1420 30 0 0 {name=l87 lab=pw}
C {lab_pin.sym} 1420 0 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MC7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l89 lab=nw}
C {lab_pin.sym} 1380 200 0 0 {name=l90 lab=vcm}
C {lab_pin.sym} 1420 230 0 0 {name=l91 lab=uw}
C {lab_pin.sym} 1420 200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MN7 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l93 lab=uw}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=gm}
C {lab_pin.sym} 1420 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=vss}
T {pMOS unit: J/8 from vbm, L 4u for output resistance} 45 -45 0 0 0.2 0.2 {}
T {cascode per unit on the multiplier's own vcm, so every group has the same cascode and no men edge reaches the registers' vcn; 2 um2, so vcm settles within an instruction} 45 235 0 0 0.2 0.2 {}
T {nMOS unit: L 2u puts its Vgs at J/8 on the memory's at J, so the write bus sits where the reads hold it; 0.3 um2 for little gate leakage} 45 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MEw l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l97 lab=pw}
C {lab_pin.sym} 2380 0 0 0 {name=l98 lab=menb}
C {lab_pin.sym} 2420 30 0 0 {name=l99 lab=nw}
C {lab_pin.sym} 2420 0 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MENw l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l101 lab=pw}
C {lab_pin.sym} 2580 0 0 0 {name=l102 lab=men}
C {lab_pin.sym} 2620 30 0 0 {name=l103 lab=nw}
C {lab_pin.sym} 2620 0 0 0 {name=l104 lab=vss}
T {enable: a transmission gate cuts the group's sources at their drains; 0.25 um a unit, so every unit sees the same drop} 2445 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MBNw l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l105 lab=nw}
C {lab_pin.sym} 2780 0 0 0 {name=l106 lab=sw}
C {lab_pin.sym} 2820 30 0 0 {name=l107 lab=bus}
C {lab_pin.sym} 2820 0 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MBPw l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l109 lab=nw}
C {lab_pin.sym} 2980 0 0 0 {name=l110 lab=swb}
C {lab_pin.sym} 3020 30 0 0 {name=l111 lab=bus}
C {lab_pin.sym} 3020 0 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MDNw l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l113 lab=nw}
C {lab_pin.sym} 2780 200 0 0 {name=l114 lab=swb}
C {lab_pin.sym} 2820 230 0 0 {name=l115 lab=dump}
C {lab_pin.sym} 2820 200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MDPw l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l117 lab=nw}
C {lab_pin.sym} 2980 200 0 0 {name=l118 lab=sw}
C {lab_pin.sym} 3020 230 0 0 {name=l119 lab=dump}
C {lab_pin.sym} 3020 200 0 0 {name=l120 lab=vdd}
T {steering: the group sits on the bus while selected and on the dump otherwise; transmission gates conduct over the whole bus range} 2845 -45 0 0 0.2 0.2 {}
T {HALF GROUP, 4 UNITS} 0 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l122 lab=vbm}
C {lab_pin.sym} 20 830 0 0 {name=l123 lab=ph}
C {lab_pin.sym} 20 800 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MC8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l125 lab=nh}
C {lab_pin.sym} -20 1000 0 0 {name=l126 lab=vcm}
C {lab_pin.sym} 20 1030 0 0 {name=l127 lab=uh}
C {lab_pin.sym} 20 1000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN8 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=uh}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=gm}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP9 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l134 lab=vbm}
C {lab_pin.sym} 220 830 0 0 {name=l135 lab=ph}
C {lab_pin.sym} 220 800 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MC9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l137 lab=nh}
C {lab_pin.sym} 180 1000 0 0 {name=l138 lab=vcm}
C {lab_pin.sym} 220 1030 0 0 {name=l139 lab=uh}
C {lab_pin.sym} 220 1000 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MN9 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l141 lab=uh}
C {lab_pin.sym} 180 1200 0 0 {name=l142 lab=gm}
C {lab_pin.sym} 220 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP10 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l146 lab=vbm}
C {lab_pin.sym} 420 830 0 0 {name=l147 lab=ph}
C {lab_pin.sym} 420 800 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MC10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l149 lab=nh}
C {lab_pin.sym} 380 1000 0 0 {name=l150 lab=vcm}
C {lab_pin.sym} 420 1030 0 0 {name=l151 lab=uh}
C {lab_pin.sym} 420 1000 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN10 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l153 lab=uh}
C {lab_pin.sym} 380 1200 0 0 {name=l154 lab=gm}
C {lab_pin.sym} 420 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l158 lab=vbm}
C {lab_pin.sym} 620 830 0 0 {name=l159 lab=ph}
C {lab_pin.sym} 620 800 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MC11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l161 lab=nh}
C {lab_pin.sym} 580 1000 0 0 {name=l162 lab=vcm}
C {lab_pin.sym} 620 1030 0 0 {name=l163 lab=uh}
C {lab_pin.sym} 620 1000 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l165 lab=uh}
C {lab_pin.sym} 580 1200 0 0 {name=l166 lab=gm}
C {lab_pin.sym} 620 1230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l168 lab=vss}
T {units and cascodes as in the write group} 45 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MEh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l169 lab=ph}
C {lab_pin.sym} 2380 800 0 0 {name=l170 lab=menb}
C {lab_pin.sym} 2420 830 0 0 {name=l171 lab=nh}
C {lab_pin.sym} 2420 800 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MENh l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l173 lab=ph}
C {lab_pin.sym} 2580 800 0 0 {name=l174 lab=men}
C {lab_pin.sym} 2620 830 0 0 {name=l175 lab=nh}
C {lab_pin.sym} 2620 800 0 0 {name=l176 lab=vss}
T {enable: a transmission gate cuts the group's sources at their drains; 0.25 um a unit, so every unit sees the same drop} 2445 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MBNh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l177 lab=nh}
C {lab_pin.sym} 2780 800 0 0 {name=l178 lab=sh}
C {lab_pin.sym} 2820 830 0 0 {name=l179 lab=bus}
C {lab_pin.sym} 2820 800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MBPh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l181 lab=nh}
C {lab_pin.sym} 2980 800 0 0 {name=l182 lab=shb}
C {lab_pin.sym} 3020 830 0 0 {name=l183 lab=bus}
C {lab_pin.sym} 3020 800 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MDNh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l185 lab=nh}
C {lab_pin.sym} 2780 1000 0 0 {name=l186 lab=shb}
C {lab_pin.sym} 2820 1030 0 0 {name=l187 lab=dump}
C {lab_pin.sym} 2820 1000 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=MDPh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l189 lab=nh}
C {lab_pin.sym} 2980 1000 0 0 {name=l190 lab=sh}
C {lab_pin.sym} 3020 1030 0 0 {name=l191 lab=dump}
C {lab_pin.sym} 3020 1000 0 0 {name=l192 lab=vdd}
T {steering as in the write group; the same switch in every group, which carries only its group's net current} 2845 755 0 0 0.2 0.2 {}
T {QUARTER GROUP, 2 UNITS} 0 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP12 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=vbm}
C {lab_pin.sym} 20 1630 0 0 {name=l195 lab=pq}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MC12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l197 lab=nq}
C {lab_pin.sym} -20 1800 0 0 {name=l198 lab=vcm}
C {lab_pin.sym} 20 1830 0 0 {name=l199 lab=uq}
C {lab_pin.sym} 20 1800 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN12 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l201 lab=uq}
C {lab_pin.sym} -20 2000 0 0 {name=l202 lab=gm}
C {lab_pin.sym} 20 2030 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MP13 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 180 1600 0 0 {name=l206 lab=vbm}
C {lab_pin.sym} 220 1630 0 0 {name=l207 lab=pq}
C {lab_pin.sym} 220 1600 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MC13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l209 lab=nq}
C {lab_pin.sym} 180 1800 0 0 {name=l210 lab=vcm}
C {lab_pin.sym} 220 1830 0 0 {name=l211 lab=uq}
C {lab_pin.sym} 220 1800 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MN13 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l213 lab=uq}
C {lab_pin.sym} 180 2000 0 0 {name=l214 lab=gm}
C {lab_pin.sym} 220 2030 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l216 lab=vss}
T {units and cascodes as in the write group} 45 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MEq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l217 lab=pq}
C {lab_pin.sym} 2380 1600 0 0 {name=l218 lab=menb}
C {lab_pin.sym} 2420 1630 0 0 {name=l219 lab=nq}
C {lab_pin.sym} 2420 1600 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MENq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 0 {name=l221 lab=pq}
C {lab_pin.sym} 2580 1600 0 0 {name=l222 lab=men}
C {lab_pin.sym} 2620 1630 0 0 {name=l223 lab=nq}
C {lab_pin.sym} 2620 1600 0 0 {name=l224 lab=vss}
T {enable: a transmission gate cuts the group's sources at their drains; 0.25 um a unit, so every unit sees the same drop} 2445 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MBNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 0 {name=l225 lab=nq}
C {lab_pin.sym} 2780 1600 0 0 {name=l226 lab=sq}
C {lab_pin.sym} 2820 1630 0 0 {name=l227 lab=bus}
C {lab_pin.sym} 2820 1600 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1600 0 0 {name=MBPq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l229 lab=nq}
C {lab_pin.sym} 2980 1600 0 0 {name=l230 lab=sqb}
C {lab_pin.sym} 3020 1630 0 0 {name=l231 lab=bus}
C {lab_pin.sym} 3020 1600 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MDNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 0 {name=l233 lab=nq}
C {lab_pin.sym} 2780 1800 0 0 {name=l234 lab=sqb}
C {lab_pin.sym} 2820 1830 0 0 {name=l235 lab=dump}
C {lab_pin.sym} 2820 1800 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1800 0 0 {name=MDPq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 0 {name=l237 lab=nq}
C {lab_pin.sym} 2980 1800 0 0 {name=l238 lab=sq}
C {lab_pin.sym} 3020 1830 0 0 {name=l239 lab=dump}
C {lab_pin.sym} 3020 1800 0 0 {name=l240 lab=vdd}
T {steering as in the write group; the same switch in every group, which carries only its group's net current} 2845 1555 0 0 0.2 0.2 {}
T {EIGHTH GROUP, 1 UNIT} 0 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP14 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l242 lab=vbm}
C {lab_pin.sym} 20 2430 0 0 {name=l243 lab=pe}
C {lab_pin.sym} 20 2400 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MC14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l245 lab=ne}
C {lab_pin.sym} -20 2600 0 0 {name=l246 lab=vcm}
C {lab_pin.sym} 20 2630 0 0 {name=l247 lab=ue}
C {lab_pin.sym} 20 2600 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MN14 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l249 lab=ue}
C {lab_pin.sym} -20 2800 0 0 {name=l250 lab=gm}
C {lab_pin.sym} 20 2830 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l252 lab=vss}
T {units and cascodes as in the write group} 45 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2400 0 0 {name=MEe l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l253 lab=pe}
C {lab_pin.sym} 2380 2400 0 0 {name=l254 lab=menb}
C {lab_pin.sym} 2420 2430 0 0 {name=l255 lab=ne}
C {lab_pin.sym} 2420 2400 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2400 0 0 {name=MENe l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2370 0 0 {name=l257 lab=pe}
C {lab_pin.sym} 2580 2400 0 0 {name=l258 lab=men}
C {lab_pin.sym} 2620 2430 0 0 {name=l259 lab=ne}
C {lab_pin.sym} 2620 2400 0 0 {name=l260 lab=vss}
T {enable: a transmission gate cuts the group's sources at their drains; 0.25 um a unit, so every unit sees the same drop} 2445 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MBNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=l261 lab=ne}
C {lab_pin.sym} 2780 2400 0 0 {name=l262 lab=se}
C {lab_pin.sym} 2820 2430 0 0 {name=l263 lab=bus}
C {lab_pin.sym} 2820 2400 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2400 0 0 {name=MBPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 0 {name=l265 lab=ne}
C {lab_pin.sym} 2980 2400 0 0 {name=l266 lab=seb}
C {lab_pin.sym} 3020 2430 0 0 {name=l267 lab=bus}
C {lab_pin.sym} 3020 2400 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=MDNe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2570 0 0 {name=l269 lab=ne}
C {lab_pin.sym} 2780 2600 0 0 {name=l270 lab=seb}
C {lab_pin.sym} 2820 2630 0 0 {name=l271 lab=dump}
C {lab_pin.sym} 2820 2600 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2600 0 0 {name=MDPe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2570 0 0 {name=l273 lab=ne}
C {lab_pin.sym} 2980 2600 0 0 {name=l274 lab=se}
C {lab_pin.sym} 3020 2630 0 0 {name=l275 lab=dump}
C {lab_pin.sym} 3020 2600 0 0 {name=l276 lab=vdd}
T {steering as in the write group; the same switch in every group, which carries only its group's net current} 2845 2355 0 0 0.2 0.2 {}
T {DUMP} 0 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MDJ1 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l278 lab=vbm}
C {lab_pin.sym} 20 3230 0 0 {name=l279 lab=pd}
C {lab_pin.sym} 20 3200 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MDJ2 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 180 3200 0 0 {name=l282 lab=vbm}
C {lab_pin.sym} 220 3230 0 0 {name=l283 lab=pd}
C {lab_pin.sym} 220 3200 0 0 {name=l284 lab=vdd}
T {2J from vbm in the vbp diode geometry: during a 1/8 read 14 idle units dump up to 1.75 FS} 45 3155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MEd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l285 lab=pd}
C {lab_pin.sym} 380 3200 0 0 {name=l286 lab=menb}
C {lab_pin.sym} 420 3230 0 0 {name=l287 lab=dump}
C {lab_pin.sym} 420 3200 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=MENd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l289 lab=pd}
C {lab_pin.sym} 580 3200 0 0 {name=l290 lab=men}
C {lab_pin.sym} 620 3230 0 0 {name=l291 lab=dump}
C {lab_pin.sym} 620 3200 0 0 {name=l292 lab=vss}
T {enable, at the units' density} 445 3155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MDD1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l293 lab=dump}
C {lab_pin.sym} -20 3400 0 0 {name=l294 lab=dump}
C {lab_pin.sym} 20 3430 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 20 3400 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3400 0 0 {name=MDD2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3370 0 0 {name=l297 lab=dump}
C {lab_pin.sym} 180 3400 0 0 {name=l298 lab=dump}
C {lab_pin.sym} 220 3430 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 220 3400 0 0 {name=l300 lab=vss}
T {2J diode at the memory density: each device stays between 2 and 6 uA, so the dump stays within the bus range and every idle unit saturated} 45 3435 0 0 0.2 0.2 {}
T {BIAS BRANCH} 0 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MBA l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} -20 3800 0 0 {name=l302 lab=vbp}
C {lab_pin.sym} 20 3830 0 0 {name=l303 lab=vcm}
C {lab_pin.sym} 20 3800 0 0 {name=l304 lab=vdd}
T {MBA to MBA4: J/8 each from vbp in the unit geometry, J/2 in all; always on. Four times the current of one unit over RB of 50 squares (120 before) gives vcm's node about a third of the impedance, so the kicks of the fifteen cascodes' sources on it settle within the write} 45 3705 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 3900 0 0 {name=RB w=1e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3870 0 0 {name=l305 lab=vcm}
C {lab_pin.sym} 200 3930 0 0 {name=l306 lab=vnm}
T {about 0.15 V at J/2: vcm holds the unit drains near 0.26 V at tt, as high as the cascode allows at the lowest write bus; 65 mV lower, the units at +FS read in triode at ff, 70 C (static line)} 245 3885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4100 0 0 {name=MBB l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4070 0 0 {name=l307 lab=vnm}
C {lab_pin.sym} 180 4100 0 0 {name=l308 lab=vnm}
C {lab_pin.sym} 220 4130 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 220 4100 0 0 {name=l310 lab=vss}
T {MBB to MBB4: unit replica diodes at J/8 each, so vcm tracks the unit Vgs} 245 4135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4100 0 0 {name=MBC1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4070 0 0 {name=l311 lab=vbm}
C {lab_pin.sym} 380 4100 0 0 {name=l312 lab=vnm2}
C {lab_pin.sym} 420 4130 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 420 4100 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4100 0 0 {name=MBC2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4070 0 0 {name=l315 lab=vbm}
C {lab_pin.sym} 580 4100 0 0 {name=l316 lab=vnm2}
C {lab_pin.sym} 620 4130 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 620 4100 0 0 {name=l318 lab=vss}
T {MBC1 to MBC4: unit replicas on vnm2, J/2 into the vbm diodes; on vnm, vcm's kicks moved vbm by 0.8 to 1.4 mV between a write's end and its read} 445 4165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3800 0 0 {name=MBD1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3770 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 380 3800 0 0 {name=l320 lab=vbm}
C {lab_pin.sym} 420 3830 0 0 {name=l321 lab=vbm}
C {lab_pin.sym} 420 3800 0 0 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3800 0 0 {name=MBD2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3770 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 580 3800 0 0 {name=l324 lab=vbm}
C {lab_pin.sym} 620 3830 0 0 {name=l325 lab=vbm}
C {lab_pin.sym} 620 3800 0 0 {name=l326 lab=vdd}
T {MBD1 to MBD4: vbm diodes, four units at J/8 each: four times the unit gm, so vbm recovers from the enable and from the drains' kicks within the write} 445 3755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3800 0 0 {name=MBA2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3770 0 0 {name=l901 lab=vdd}
C {lab_pin.sym} 780 3800 0 0 {name=l902 lab=vbp}
C {lab_pin.sym} 820 3830 0 0 {name=l903 lab=vcm}
C {lab_pin.sym} 820 3800 0 0 {name=l904 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4100 0 0 {name=MBB2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4070 0 0 {name=l905 lab=vnm}
C {lab_pin.sym} 780 4100 0 0 {name=l906 lab=vnm}
C {lab_pin.sym} 820 4130 0 0 {name=l907 lab=vss}
C {lab_pin.sym} 820 4100 0 0 {name=l908 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3800 0 0 {name=MBA3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3770 0 0 {name=l909 lab=vdd}
C {lab_pin.sym} 980 3800 0 0 {name=l910 lab=vbp}
C {lab_pin.sym} 1020 3830 0 0 {name=l911 lab=vcm}
C {lab_pin.sym} 1020 3800 0 0 {name=l912 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4100 0 0 {name=MBB3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4070 0 0 {name=l913 lab=vnm}
C {lab_pin.sym} 980 4100 0 0 {name=l914 lab=vnm}
C {lab_pin.sym} 1020 4130 0 0 {name=l915 lab=vss}
C {lab_pin.sym} 1020 4100 0 0 {name=l916 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3800 0 0 {name=MBA4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3770 0 0 {name=l917 lab=vdd}
C {lab_pin.sym} 1180 3800 0 0 {name=l918 lab=vbp}
C {lab_pin.sym} 1220 3830 0 0 {name=l919 lab=vcm}
C {lab_pin.sym} 1220 3800 0 0 {name=l920 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4100 0 0 {name=MBB4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4070 0 0 {name=l921 lab=vnm}
C {lab_pin.sym} 1180 4100 0 0 {name=l922 lab=vnm}
C {lab_pin.sym} 1220 4130 0 0 {name=l923 lab=vss}
C {lab_pin.sym} 1220 4100 0 0 {name=l924 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3800 0 0 {name=MBD3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3770 0 0 {name=l925 lab=vdd}
C {lab_pin.sym} 1380 3800 0 0 {name=l926 lab=vbm}
C {lab_pin.sym} 1420 3830 0 0 {name=l927 lab=vbm}
C {lab_pin.sym} 1420 3800 0 0 {name=l928 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4100 0 0 {name=MBC3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4070 0 0 {name=l929 lab=vbm}
C {lab_pin.sym} 1380 4100 0 0 {name=l930 lab=vnm2}
C {lab_pin.sym} 1420 4130 0 0 {name=l931 lab=vss}
C {lab_pin.sym} 1420 4100 0 0 {name=l932 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3800 0 0 {name=MBD4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3770 0 0 {name=l933 lab=vdd}
C {lab_pin.sym} 1580 3800 0 0 {name=l934 lab=vbm}
C {lab_pin.sym} 1620 3830 0 0 {name=l935 lab=vbm}
C {lab_pin.sym} 1620 3800 0 0 {name=l936 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4100 0 0 {name=MBC4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4070 0 0 {name=l937 lab=vbm}
C {lab_pin.sym} 1580 4100 0 0 {name=l938 lab=vnm2}
C {lab_pin.sym} 1620 4130 0 0 {name=l939 lab=vss}
C {lab_pin.sym} 1620 4100 0 0 {name=l940 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3800 0 0 {name=MBF l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3770 0 0 {name=l941 lab=vdd}
C {lab_pin.sym} 1780 3800 0 0 {name=l942 lab=vbp}
C {lab_pin.sym} 1820 3830 0 0 {name=l943 lab=vnm2}
C {lab_pin.sym} 1820 3800 0 0 {name=l944 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4100 0 0 {name=MBG l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4070 0 0 {name=l945 lab=vnm2}
C {lab_pin.sym} 1780 4100 0 0 {name=l946 lab=vnm2}
C {lab_pin.sym} 1820 4130 0 0 {name=l947 lab=vss}
C {lab_pin.sym} 1820 4100 0 0 {name=l948 lab=vss}
T {MBF and MBG: vbm's mirror gets its own J/8 feed and diode, so nothing that moves vcm and vnm reaches the unit sources' gate} 1845 3955 0 0 0.2 0.2 {}
T {GATE} 0 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4370 0 0 {name=l327 lab=gm}
C {lab_pin.sym} -20 4400 0 0 {name=l328 lab=mw}
C {lab_pin.sym} 20 4430 0 0 {name=l329 lab=bus}
C {lab_pin.sym} 20 4400 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4400 0 0 {name=MGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4370 0 0 {name=l331 lab=gm}
C {lab_pin.sym} 180 4400 0 0 {name=l332 lab=mwb}
C {lab_pin.sym} 220 4430 0 0 {name=l333 lab=bus}
C {lab_pin.sym} 220 4400 0 0 {name=l334 lab=vdd}
T {gate switch: 1u halves keep the write loop damped at ss, 1.08 V, where the bus sits near both thresholds} 45 4325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4400 0 0 {name=MGND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4370 0 0 {name=l335 lab=gm}
C {lab_pin.sym} 380 4400 0 0 {name=l336 lab=mwb}
C {lab_pin.sym} 420 4430 0 0 {name=l337 lab=gm}
C {lab_pin.sym} 420 4400 0 0 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4400 0 0 {name=MGPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4370 0 0 {name=l339 lab=gm}
C {lab_pin.sym} 580 4400 0 0 {name=l340 lab=mw}
C {lab_pin.sym} 620 4430 0 0 {name=l341 lab=gm}
C {lab_pin.sym} 620 4400 0 0 {name=l342 lab=vdd}
T {half-size dummies on opposite phases take back the switch's channel charge} 445 4355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4400 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4370 0 0 {name=l343 lab=gm}
C {lab_pin.sym} 780 4400 0 0 {name=l344 lab=pre}
C {lab_pin.sym} 820 4430 0 0 {name=l345 lab=nw}
C {lab_pin.sym} 820 4400 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4400 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4370 0 0 {name=l347 lab=gm}
C {lab_pin.sym} 980 4400 0 0 {name=l348 lab=preb}
C {lab_pin.sym} 1020 4430 0 0 {name=l349 lab=nw}
C {lab_pin.sym} 1020 4400 0 0 {name=l350 lab=vdd}
T {preset: joins the gate to the write group on the dump from men rising to the write, so a write never starts from a leaked gate} 845 4355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 4430 0 0 {name=CM model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4400 0 0 {name=l351 lab=gm}
C {lab_pin.sym} 1400 4460 0 0 {name=l352 lab=vss}
T {0.4 pF: with the bus, (C_M + bus)/gm is near 25 ns at 2 uA, and hot leakage moves the gate under 0.1 mV in the 500 ns before its read} 1445 4415 0 0 0.2 0.2 {}
