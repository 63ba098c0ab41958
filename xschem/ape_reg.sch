v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REGISTER} -200 -250 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=bus}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vref}
C {iopin.sym} -400 -60 0 0 {name=p99 lab=vcp}
C {ipin.sym} -400 -40 0 0 {name=p6 lab=c}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=cb}
C {ipin.sym} -400 0 0 0 {name=p8 lab=wr}
C {ipin.sym} -400 20 0 0 {name=p9 lab=wrb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MJ l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=js}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MS l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=js}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=sg}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=d}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=d}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=gc}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=m}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=m}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=g}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CM model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l17 lab=g}
C {lab_pin.sym} 200 430 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MBN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=d}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=c}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=bus}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=cb}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=bus}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l27 lab=g}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=wr}
C {lab_pin.sym} 420 430 0 0 {name=l29 lab=bus}
C {lab_pin.sym} 420 400 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MWP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l31 lab=g}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=wrb}
C {lab_pin.sym} 620 430 0 0 {name=l33 lab=bus}
C {lab_pin.sym} 620 400 0 0 {name=l34 lab=vdd}
T {J from vbp, four 1 um fingers like the vbp diode; L 2u for output resistance} 45 -50 0 0 0.2 0.2 {}
T {drain switch and cascode: holds the J source at 0.25 V Vsd whatever the bus does, and keeps vbp free of gate kicks; 0.25 um2 of gate, so each connection kicks vcp a quarter as hard as the first 1 um2} 245 -50 0 0 0.2 0.2 {}
T {cascode: wide and short, so its Vgs moves only 50 mV from 2 to 6 uA; its gate comes from the booster, which holds the memory drain at vref} 45 150 0 0 0.2 0.2 {}
T {memory: Vgs near 0.5 V at 6 uA ss cold so nMOS switches conduct at 1.08 V, and near 0.3 V at 2 uA ff hot so the cascode fits; 1 um2 gate for hot leakage} 45 440 0 0 0.2 0.2 {}
T {0.29 pF: a full-scale coarse step leaves under 0.4% FS after 110 ns at fs_hot with 0.2 pF of bus; hot leakage droops under 1% FS in 5 us} 245 370 0 0 0.2 0.2 {}
T {bus switch: nMOS carries the low bus, pMOS helps at high supply; 1.5 um nMOS keeps its drop out of the write loop at ss, 1.08 V} 445 -50 0 0 0.2 0.2 {}
T {write switch: joins the gate to the bus side; 1 um halves keep the write loop damped at ss, 1.08 V, where a 0.3 um gate rings} 445 450 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MDN l=0.16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l801 lab=g}
C {lab_pin.sym} 780 400 0 0 {name=l802 lab=wrb}
C {lab_pin.sym} 820 430 0 0 {name=l803 lab=g}
C {lab_pin.sym} 820 400 0 0 {name=l804 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l805 lab=g}
C {lab_pin.sym} 980 400 0 0 {name=l806 lab=wr}
C {lab_pin.sym} 1020 430 0 0 {name=l807 lab=g}
C {lab_pin.sym} 1020 400 0 0 {name=l808 lab=vdd}
T {dummies on the gate side, driven in antiphase, take back the switch's overlap and gate-side channel charge; the nMOS is half the width but 0.16 um long, since more than half of the channel charge lands on g, which brings the unchained offset at zero to 0.1 nA at tt and -4.3 nA at fs_hot} 845 450 0 0 0.2 0.2 {}
T {BOOSTER} 1200 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MTS l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l811 lab=vdd}
C {lab_pin.sym} 1180 -150 0 0 {name=l812 lab=vbp}
C {lab_pin.sym} 1220 -120 0 0 {name=l813 lab=ts}
C {lab_pin.sym} 1220 -150 0 0 {name=l814 lab=vdd}
T {tail near J/4 from vbp: W/L of one J-source finger on 0.18 um2 of gate, because its channel charge lands on vbp at every connection and the tail current need not be exact} 1245 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MTW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l815 lab=ts}
C {lab_pin.sym} 1380 -150 0 0 {name=l816 lab=cb}
C {lab_pin.sym} 1420 -120 0 0 {name=l817 lab=tl}
C {lab_pin.sym} 1420 -150 0 0 {name=l818 lab=vdd}
T {tail switch at the drain, so vbp sees no gate kick; the booster draws nothing while the register holds} 1445 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 0 0 {name=MPA l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 20 0 0 {name=l821 lab=tl}
C {lab_pin.sym} 1180 50 0 0 {name=l822 lab=m}
C {lab_pin.sym} 1220 80 0 0 {name=l823 lab=gc}
C {lab_pin.sym} 1220 50 0 0 {name=l824 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 50 0 0 {name=MPB l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 0 {name=l825 lab=tl}
C {lab_pin.sym} 1380 50 0 0 {name=l826 lab=vref}
C {lab_pin.sym} 1420 80 0 0 {name=l827 lab=nd}
C {lab_pin.sym} 1420 50 0 0 {name=l828 lab=vdd}
T {pMOS pair, since the memory drain sits near 0.19 V; narrow and long for a Vsg near 0.6 V, which lifts the tail enough to drive the cascode gate to 0.6 V at ss} 1245 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MLA l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l831 lab=gc}
C {lab_pin.sym} 1180 250 0 0 {name=l832 lab=nd}
C {lab_pin.sym} 1220 280 0 0 {name=l833 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l834 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MLB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l835 lab=nd}
C {lab_pin.sym} 1380 250 0 0 {name=l836 lab=nd}
C {lab_pin.sym} 1420 280 0 0 {name=l837 lab=vss}
C {lab_pin.sym} 1420 250 0 0 {name=l838 lab=vss}
T {mirror load, diode on the vref side so that the memory drain rising pulls the cascode gate down; L=2u for a gain near 40} 1245 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l841 lab=gc}
C {lab_pin.sym} 1580 250 0 0 {name=l842 lab=cb}
C {lab_pin.sym} 1620 280 0 0 {name=l843 lab=vss}
C {lab_pin.sym} 1620 250 0 0 {name=l844 lab=vss}
T {holds the cascode off while the register is off the bus} 1645 200 0 0 0.2 0.2 {}
