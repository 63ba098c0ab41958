v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRIM DAC} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -360 0 0 {name=p3 lab=vpref}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=t0}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=t1}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=t2}
C {ipin.sym} -700 -280 0 0 {name=p7 lab=t3}
C {ipin.sym} -700 -260 0 0 {name=p8 lab=t4}
C {ipin.sym} -700 -240 0 0 {name=p9 lab=srch}
C {opin.sym} -700 -220 0 0 {name=p10 lab=iout}
C {iopin.sym} -700 -200 0 0 {name=p11 lab=vbn}
C {iopin.sym} -700 -180 0 0 {name=p12 lab=vbp}
C {opin.sym} -700 -160 0 0 {name=p13 lab=ihalf}
T {CODE INVERTERS} -100 -150 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=t0}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=t0b}
T {switch gate, low for on} -60 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 0 0 0 {name=l3 lab=t1}
C {lab_pin.sym} 340 0 0 1 {name=l4 lab=t1b}
T {switch gate, low for on} 240 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l5 lab=t2}
C {lab_pin.sym} 640 0 0 1 {name=l6 lab=t2b}
T {switch gate, low for on} 540 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l7 lab=t3}
C {lab_pin.sym} 940 0 0 1 {name=l8 lab=t3b}
T {switch gate, low for on} 840 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 0 0 0 {name=l9 lab=t4}
C {lab_pin.sym} 1240 0 0 1 {name=l10 lab=t4b}
T {switch gate, low for on} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 0 0 0 {name=l11 lab=srch}
C {lab_pin.sym} 1540 0 0 1 {name=l12 lab=srchb}
T {switch gate, low for on} 1440 60 0 0 0.2 0.2 {}
T {UNITS AND SWITCHES} -100 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB l=5u w=35u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=vpref}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=db}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vdd}
T {70 units, code 0 is 35 steps, L 5u for matching} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=SB l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l17 lab=db}
C {lab_pin.sym} 280 400 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 320 430 0 1 {name=l19 lab=iout}
C {lab_pin.sym} 320 400 0 1 {name=l20 lab=vdd}
T {always on, same drop as a switch} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M0 l=5u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l22 lab=vpref}
C {lab_pin.sym} 620 430 0 1 {name=l23 lab=d0}
C {lab_pin.sym} 620 400 0 1 {name=l24 lab=vdd}
T {2 units, bit 0} 540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=S0 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l25 lab=d0}
C {lab_pin.sym} 880 400 0 0 {name=l26 lab=t0b}
C {lab_pin.sym} 920 430 0 1 {name=l27 lab=iout}
C {lab_pin.sym} 920 400 0 1 {name=l28 lab=vdd}
T {drop under 30 mV, L 0.3u for leakage} 840 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M1 l=5u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=vpref}
C {lab_pin.sym} 1220 430 0 1 {name=l31 lab=d1}
C {lab_pin.sym} 1220 400 0 1 {name=l32 lab=vdd}
T {4 units, bit 1} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=S1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l33 lab=d1}
C {lab_pin.sym} 1480 400 0 0 {name=l34 lab=t1b}
C {lab_pin.sym} 1520 430 0 1 {name=l35 lab=iout}
C {lab_pin.sym} 1520 400 0 1 {name=l36 lab=vdd}
T {drop under 30 mV, L 0.3u for leakage} 1440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M2 l=5u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l38 lab=vpref}
C {lab_pin.sym} 1820 430 0 1 {name=l39 lab=d2}
C {lab_pin.sym} 1820 400 0 1 {name=l40 lab=vdd}
T {8 units, bit 2} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=S2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 2080 400 0 0 {name=l42 lab=t2b}
C {lab_pin.sym} 2120 430 0 1 {name=l43 lab=iout}
C {lab_pin.sym} 2120 400 0 1 {name=l44 lab=vdd}
T {drop under 30 mV, L 0.3u for leakage} 2040 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M3 l=5u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l46 lab=vpref}
C {lab_pin.sym} 2420 430 0 1 {name=l47 lab=d3}
C {lab_pin.sym} 2420 400 0 1 {name=l48 lab=vdd}
T {16 units, bit 3} 2340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=S3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l49 lab=d3}
C {lab_pin.sym} 2680 400 0 0 {name=l50 lab=t3b}
C {lab_pin.sym} 2720 430 0 1 {name=l51 lab=iout}
C {lab_pin.sym} 2720 400 0 1 {name=l52 lab=vdd}
T {drop under 30 mV, L 0.3u for leakage} 2640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=M4 l=5u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l54 lab=vpref}
C {lab_pin.sym} 3020 430 0 1 {name=l55 lab=d4}
C {lab_pin.sym} 3020 400 0 1 {name=l56 lab=vdd}
T {32 units, bit 4} 2940 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=S4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l57 lab=d4}
C {lab_pin.sym} 3280 400 0 0 {name=l58 lab=t4b}
C {lab_pin.sym} 3320 430 0 1 {name=l59 lab=iout}
C {lab_pin.sym} 3320 400 0 1 {name=l60 lab=vdd}
T {drop under 30 mV, L 0.3u for leakage} 3240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MH l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 3580 400 0 0 {name=l62 lab=vpref}
C {lab_pin.sym} 3620 430 0 1 {name=l63 lab=dh}
C {lab_pin.sym} 3620 400 0 1 {name=l64 lab=vdd}
T {one unit, half a step} 3540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 400 0 0 {name=SH l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 370 0 1 {name=l65 lab=dh}
C {lab_pin.sym} 3880 400 0 0 {name=l66 lab=srchb}
C {lab_pin.sym} 3920 430 0 1 {name=l67 lab=hsrc}
C {lab_pin.sym} 3920 400 0 1 {name=l68 lab=vdd}
T {on while srch is high} 3840 460 0 0 0.2 0.2 {}
T {BIAS DIODES} -100 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l69 lab=vbn}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 20 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l72 lab=vss}
T {takes J; L 4u so that the mirror below matches it with 0.25 V more drain voltage} -60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MQ l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l73 lab=vbp}
C {lab_pin.sym} 280 800 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 320 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l76 lab=vss}
T {two fingers of MN: the vbp branch carries 2J, for twice the gm on vbp} 240 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP l=2u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 620 830 0 1 {name=l79 lab=vbp}
C {lab_pin.sym} 620 800 0 1 {name=l80 lab=vdd}
T {two J sources at 2J: every J source still copies it one to one; about 70 uS with no decoupling capacitor brings J back within 0.05% by the coarse sample, where 40 uS on 0.5 pF plus the gates left 0.96%} 540 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=CN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 900 830 0 1 {name=l82 lab=vss}
T {small, kick recovery goes as C/gm} 840 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=MHD l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l900 lab=hsrc}
C {lab_pin.sym} 4180 400 0 0 {name=l901 lab=hsrc}
C {lab_pin.sym} 4220 430 0 1 {name=l902 lab=vss}
C {lab_pin.sym} 4220 400 0 1 {name=l903 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 400 0 0 {name=MHM l=4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l904 lab=ihalf}
C {lab_pin.sym} 4480 400 0 0 {name=l905 lab=hsrc}
C {lab_pin.sym} 4520 430 0 1 {name=l906 lab=vss}
C {lab_pin.sym} 4520 400 0 1 {name=l907 lab=vss}
T {the half step is sunk from the comparator node, so each trial tests the copy less half a step and the search rounds; 0.4u against 0.5u offsets the higher drain voltage at the node} 4145 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CR model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l908 lab=vdd}
C {lab_pin.sym} 1300 830 0 0 {name=l909 lab=vpref}
T {0.5 pF on vpref: a code change settles in about 20 ns} 1345 785 0 0 0.2 0.2 {}
