v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CURRENT COMPARATOR} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -360 0 0 {name=p3 lab=vbp}
C {iopin.sym} -700 -260 0 0 {name=p8 lab=vcp}
C {iopin.sym} -700 -340 0 0 {name=p4 lab=cin}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=en}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=az}
C {opin.sym} -700 -280 0 0 {name=p7 lab=out}
T {CONTROL} -100 -150 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=enb}
T {enable, inverse} -60 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 -20 0 0 {name=l3 lab=az}
C {lab_pin.sym} 240 20 0 0 {name=l4 lab=en}
C {lab_pin.sym} 360 0 0 1 {name=l5 lab=azb}
T {auto-zero only while enabled} 240 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l6 lab=azb}
C {lab_pin.sym} 640 0 0 1 {name=l7 lab=az1}
T {nMOS side of the auto-zero gate} 540 60 0 0 0.2 0.2 {}
T {COPY OF J} -100 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8 lab=gj}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=vss}
T {L 0.5u keeps off leakage out of vbp} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MTP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l12 lab=vbp}
C {lab_pin.sym} 280 400 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 320 430 0 1 {name=l14 lab=gj}
C {lab_pin.sym} 320 400 0 1 {name=l15 lab=vdd}
T {L 0.5u keeps off leakage out of vbp} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l17 lab=en}
C {lab_pin.sym} 620 430 0 1 {name=l18 lab=gj}
C {lab_pin.sym} 620 400 0 1 {name=l19 lab=vdd}
T {parks the copy gate at VDD} 540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MJ l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l21 lab=gj}
C {lab_pin.sym} 920 430 0 1 {name=l22 lab=js}
C {lab_pin.sym} 920 400 0 1 {name=l23 lab=vdd}
T {J source geometry, four 1 um fingers like the vbp diode} 840 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MD l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l24 lab=cin}
C {lab_pin.sym} 1180 400 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 1220 430 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l27 lab=vss}
T {holds cin at VSS while off} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MJC l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l52 lab=js}
C {lab_pin.sym} 1480 400 0 0 {name=l53 lab=vcp}
C {lab_pin.sym} 1520 430 0 1 {name=l54 lab=cin}
C {lab_pin.sym} 1520 400 0 1 {name=l55 lab=vdd}
T {the register's drain cascode on vcp: the copy works at the registers' 0.25 V, wherever the inverter's trip point puts cin} 1440 460 0 0 0.2 0.2 {}
T {AUTO-ZERO AND GAIN} -100 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l28 lab=a1}
C {lab_pin.sym} -20 800 0 0 {name=l29 lab=az1}
C {lab_pin.sym} 20 830 0 1 {name=l30 lab=cin}
C {lab_pin.sym} 20 800 0 1 {name=l31 lab=vss}
T {small, little injection} -60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l32 lab=cin}
C {lab_pin.sym} 280 800 0 0 {name=l33 lab=azb}
C {lab_pin.sym} 320 830 0 1 {name=l34 lab=a1}
C {lab_pin.sym} 320 800 0 1 {name=l35 lab=vdd}
T {small, little injection} 240 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MIN1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l36 lab=a1}
C {lab_pin.sym} 580 800 0 0 {name=l37 lab=cin}
C {lab_pin.sym} 620 830 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l39 lab=vss}
T {long L, few uA at the trip point} 540 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MIP1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l41 lab=cin}
C {lab_pin.sym} 920 830 0 1 {name=l42 lab=a1}
C {lab_pin.sym} 920 800 0 1 {name=l43 lab=vdd}
T {long L, few uA at the trip point} 840 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MIN2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l44 lab=out}
C {lab_pin.sym} 1180 800 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 1220 830 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l47 lab=vss}
T {gain stage, same as the first} 1140 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MIP2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l49 lab=a1}
C {lab_pin.sym} 1520 830 0 1 {name=l50 lab=out}
C {lab_pin.sym} 1520 800 0 1 {name=l51 lab=vdd}
T {gain stage, same as the first} 1440 860 0 0 0.2 0.2 {}
