v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REGISTER BANK} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=bus}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=vbp}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=vcp}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vcn}
C {ipin.sym} -600 -180 0 0 {name=p7 lab=c0}
C {ipin.sym} -600 -160 0 0 {name=p8 lab=c0b}
C {ipin.sym} -600 -140 0 0 {name=p9 lab=w0}
C {ipin.sym} -600 -120 0 0 {name=p10 lab=w0b}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=c1}
C {ipin.sym} -600 -80 0 0 {name=p12 lab=c1b}
C {ipin.sym} -600 -60 0 0 {name=p13 lab=w1}
C {ipin.sym} -600 -40 0 0 {name=p14 lab=w1b}
C {ipin.sym} -600 -20 0 0 {name=p15 lab=c2}
C {ipin.sym} -600 0 0 0 {name=p16 lab=c2b}
C {ipin.sym} -600 20 0 0 {name=p17 lab=w2}
C {ipin.sym} -600 40 0 0 {name=p18 lab=w2b}
C {ipin.sym} -600 60 0 0 {name=p19 lab=c3}
C {ipin.sym} -600 80 0 0 {name=p20 lab=c3b}
C {ipin.sym} -600 100 0 0 {name=p21 lab=w3}
C {ipin.sym} -600 120 0 0 {name=p22 lab=w3b}
C {ipin.sym} -600 140 0 0 {name=p23 lab=c4}
C {ipin.sym} -600 160 0 0 {name=p24 lab=c4b}
C {ipin.sym} -600 180 0 0 {name=p25 lab=w4}
C {ipin.sym} -600 200 0 0 {name=p26 lab=w4b}
C {ipin.sym} -600 220 0 0 {name=p27 lab=c5}
C {ipin.sym} -600 240 0 0 {name=p28 lab=c5b}
C {ipin.sym} -600 260 0 0 {name=p29 lab=w5}
C {ipin.sym} -600 280 0 0 {name=p30 lab=w5b}
C {ipin.sym} -600 300 0 0 {name=p31 lab=fa_c}
C {ipin.sym} -600 320 0 0 {name=p32 lab=fa_cb}
C {ipin.sym} -600 340 0 0 {name=p33 lab=fa_s}
C {ipin.sym} -600 360 0 0 {name=p34 lab=fa_sb}
C {ipin.sym} -600 380 0 0 {name=p35 lab=fa_r}
C {ipin.sym} -600 400 0 0 {name=p36 lab=fa_rb}
C {ipin.sym} -600 420 0 0 {name=p37 lab=fb_c}
C {ipin.sym} -600 440 0 0 {name=p38 lab=fb_cb}
C {ipin.sym} -600 460 0 0 {name=p39 lab=fb_s}
C {ipin.sym} -600 480 0 0 {name=p40 lab=fb_sb}
C {ipin.sym} -600 500 0 0 {name=p41 lab=fb_r}
C {ipin.sym} -600 520 0 0 {name=p42 lab=fb_rb}
C {ipin.sym} -600 540 0 0 {name=p43 lab=nul}
C {ipin.sym} -600 560 0 0 {name=p44 lab=nulb}
C {ape_reg.sym} 0 -200 0 0 {name=xr0}
C {ape_reg.sym} 0 50 0 0 {name=xr1}
C {ape_reg.sym} 0 300 0 0 {name=xr2}
C {ape_reg.sym} 0 550 0 0 {name=xr3}
C {ape_reg.sym} 0 800 0 0 {name=xr4}
C {ape_reg.sym} 0 1050 0 0 {name=xr5}
C {ape_half.sym} 400 -200 0 0 {name=xfa}
C {ape_half.sym} 400 150 0 0 {name=xfb}
T {NULL REGISTER} 800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MNJ1 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 820 -270 0 0 {name=l81 lab=jn}
C {lab_pin.sym} 820 -300 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MNJ2 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l84 lab=vbp}
C {lab_pin.sym} 1020 -270 0 0 {name=l85 lab=jn}
C {lab_pin.sym} 1020 -300 0 0 {name=l86 lab=vdd}
T {2J, so a blocked write of up to three FS keeps the bus near the memory Vgs} 845 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MNS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l87 lab=jn}
C {lab_pin.sym} 1180 -300 0 0 {name=l88 lab=nulb}
C {lab_pin.sym} 1220 -270 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 1220 -300 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MND1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l91 lab=dn}
C {lab_pin.sym} 780 -100 0 0 {name=l92 lab=ng}
C {lab_pin.sym} 820 -70 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MND2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l95 lab=dn}
C {lab_pin.sym} 980 -100 0 0 {name=l96 lab=ng}
C {lab_pin.sym} 1020 -70 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l98 lab=vss}
T {two memory devices at the memory density, their gates on the bus while the null is on} 845 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MNBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 1180 -100 0 0 {name=l100 lab=nul}
C {lab_pin.sym} 1220 -70 0 0 {name=l101 lab=bus}
C {lab_pin.sym} 1220 -100 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MNBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l103 lab=dn}
C {lab_pin.sym} 1380 -100 0 0 {name=l104 lab=nulb}
C {lab_pin.sym} 1420 -70 0 0 {name=l105 lab=bus}
C {lab_pin.sym} 1420 -100 0 0 {name=l106 lab=vdd}
T {null switch: its drop lies inside the gate loop and only has to keep the diodes saturated, so 1 um and 2 um halves do and load the bus less than 2 um and 4 um} 1245 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MNGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l140 lab=ng}
C {lab_pin.sym} 1580 -300 0 0 {name=l141 lab=nul}
C {lab_pin.sym} 1620 -270 0 0 {name=l142 lab=bus}
C {lab_pin.sym} 1620 -300 0 0 {name=l143 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MNGP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l144 lab=ng}
C {lab_pin.sym} 1780 -300 0 0 {name=l145 lab=nulb}
C {lab_pin.sym} 1820 -270 0 0 {name=l146 lab=bus}
C {lab_pin.sym} 1820 -300 0 0 {name=l147 lab=vdd}
T {gate switch: it carries no current, so the bus settles at the diodes' own Vgs at 2J plus the blocked current; small for a light bus load} 1645 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MNQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l148 lab=ng}
C {lab_pin.sym} 1980 -300 0 0 {name=l149 lab=nulb}
C {lab_pin.sym} 2020 -270 0 0 {name=l150 lab=vq}
C {lab_pin.sym} 2020 -300 0 0 {name=l151 lab=vss}
T {rest switch, minimum size: while the null is off its gates wait at vq, the memory Vgs, so it starts near its own 2J level} 2045 -360 0 0 0.2 0.2 {}
T {CASCODE BIAS AND HALF RESET BIAS} 800 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MVJ l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 780 250 0 0 {name=l108 lab=vbp}
C {lab_pin.sym} 820 280 0 0 {name=l109 lab=vcn}
C {lab_pin.sym} 820 250 0 0 {name=l110 lab=vdd}
T {J/4 from vbp: one finger of the J source} 845 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RV w=0.5e-6 l=144e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l990 lab=vcn}
C {lab_pin.sym} 1000 330 0 0 {name=l991 lab=vq}
T {75 kohm at J/4 lifts vcn 75 mV over the memory Vgs, balancing the plain cascodes' memory drain at +FS against their drain at -FS} 1045 285 0 0 0.2 0.2 {} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MVQ l=1u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l123 lab=vq}
C {lab_pin.sym} 780 500 0 0 {name=l124 lab=vq}
C {lab_pin.sym} 820 530 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l126 lab=vss}
T {fine-half memory at J/4: the memory density, within 30 mV of the register memory's Vgs at every corner} 845 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MHJ l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l980 lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=l981 lab=vbp}
C {lab_pin.sym} 1420 730 0 0 {name=l982 lab=vbh}
C {lab_pin.sym} 1420 700 0 0 {name=l983 lab=vdd}
T {J/2: the fine halves' own source} 1445 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MHD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l984 lab=vbh}
C {lab_pin.sym} 1380 900 0 0 {name=l985 lab=vbh}
C {lab_pin.sym} 1420 930 0 0 {name=l986 lab=vss}
C {lab_pin.sym} 1420 900 0 0 {name=l987 lab=vss}
T {replica of a fine half: a reset half takes exactly its own J/2 source, whatever its narrow-width shift} 1445 935 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 900 0 0 {name=CH model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l988 lab=vbh}
C {lab_pin.sym} 1700 930 0 0 {name=l989 lab=vss}
T {100 fF against reset-switch charge} 1745 885 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -290 0 0 {name=l2001 lab=vdd}
C {lab_pin.sym} -80 -270 0 0 {name=l2002 lab=vss}
C {lab_pin.sym} -80 -250 0 0 {name=l2003 lab=bus}
C {lab_pin.sym} -80 -230 0 0 {name=l2004 lab=vbp}
C {lab_pin.sym} -80 -210 0 0 {name=l2005 lab=vref}
C {lab_pin.sym} -80 -190 0 0 {name=l2006 lab=vcp}
C {lab_pin.sym} -80 -170 0 0 {name=l2007 lab=c0}
C {lab_pin.sym} -80 -150 0 0 {name=l2008 lab=c0b}
C {lab_pin.sym} -80 -130 0 0 {name=l2009 lab=w0}
C {lab_pin.sym} -80 -110 0 0 {name=l2010 lab=w0b}
C {lab_pin.sym} -80 -40 0 0 {name=l2011 lab=vdd}
C {lab_pin.sym} -80 -20 0 0 {name=l2012 lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l2013 lab=bus}
C {lab_pin.sym} -80 20 0 0 {name=l2014 lab=vbp}
C {lab_pin.sym} -80 40 0 0 {name=l2015 lab=vref}
C {lab_pin.sym} -80 60 0 0 {name=l2016 lab=vcp}
C {lab_pin.sym} -80 80 0 0 {name=l2017 lab=c1}
C {lab_pin.sym} -80 100 0 0 {name=l2018 lab=c1b}
C {lab_pin.sym} -80 120 0 0 {name=l2019 lab=w1}
C {lab_pin.sym} -80 140 0 0 {name=l2020 lab=w1b}
C {lab_pin.sym} -80 210 0 0 {name=l2021 lab=vdd}
C {lab_pin.sym} -80 230 0 0 {name=l2022 lab=vss}
C {lab_pin.sym} -80 250 0 0 {name=l2023 lab=bus}
C {lab_pin.sym} -80 270 0 0 {name=l2024 lab=vbp}
C {lab_pin.sym} -80 290 0 0 {name=l2025 lab=vref}
C {lab_pin.sym} -80 310 0 0 {name=l2026 lab=vcp}
C {lab_pin.sym} -80 330 0 0 {name=l2027 lab=c2}
C {lab_pin.sym} -80 350 0 0 {name=l2028 lab=c2b}
C {lab_pin.sym} -80 370 0 0 {name=l2029 lab=w2}
C {lab_pin.sym} -80 390 0 0 {name=l2030 lab=w2b}
C {lab_pin.sym} -80 460 0 0 {name=l2031 lab=vdd}
C {lab_pin.sym} -80 480 0 0 {name=l2032 lab=vss}
C {lab_pin.sym} -80 500 0 0 {name=l2033 lab=bus}
C {lab_pin.sym} -80 520 0 0 {name=l2034 lab=vbp}
C {lab_pin.sym} -80 540 0 0 {name=l2035 lab=vref}
C {lab_pin.sym} -80 560 0 0 {name=l2036 lab=vcp}
C {lab_pin.sym} -80 580 0 0 {name=l2037 lab=c3}
C {lab_pin.sym} -80 600 0 0 {name=l2038 lab=c3b}
C {lab_pin.sym} -80 620 0 0 {name=l2039 lab=w3}
C {lab_pin.sym} -80 640 0 0 {name=l2040 lab=w3b}
C {lab_pin.sym} -80 710 0 0 {name=l2041 lab=vdd}
C {lab_pin.sym} -80 730 0 0 {name=l2042 lab=vss}
C {lab_pin.sym} -80 750 0 0 {name=l2043 lab=bus}
C {lab_pin.sym} -80 770 0 0 {name=l2044 lab=vbp}
C {lab_pin.sym} -80 790 0 0 {name=l2045 lab=vref}
C {lab_pin.sym} -80 810 0 0 {name=l2046 lab=vcp}
C {lab_pin.sym} -80 830 0 0 {name=l2047 lab=c4}
C {lab_pin.sym} -80 850 0 0 {name=l2048 lab=c4b}
C {lab_pin.sym} -80 870 0 0 {name=l2049 lab=w4}
C {lab_pin.sym} -80 890 0 0 {name=l2050 lab=w4b}
C {lab_pin.sym} -80 960 0 0 {name=l2051 lab=vdd}
C {lab_pin.sym} -80 980 0 0 {name=l2052 lab=vss}
C {lab_pin.sym} -80 1000 0 0 {name=l2053 lab=bus}
C {lab_pin.sym} -80 1020 0 0 {name=l2054 lab=vbp}
C {lab_pin.sym} -80 1040 0 0 {name=l2055 lab=vref}
C {lab_pin.sym} -80 1060 0 0 {name=l2056 lab=vcp}
C {lab_pin.sym} -80 1080 0 0 {name=l2057 lab=c5}
C {lab_pin.sym} -80 1100 0 0 {name=l2058 lab=c5b}
C {lab_pin.sym} -80 1120 0 0 {name=l2059 lab=w5}
C {lab_pin.sym} -80 1140 0 0 {name=l2060 lab=w5b}
C {lab_pin.sym} 320 -320 0 0 {name=l2061 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l2062 lab=vss}
C {lab_pin.sym} 320 -280 0 0 {name=l2063 lab=bus}
C {lab_pin.sym} 320 -260 0 0 {name=l2064 lab=vbp}
C {lab_pin.sym} 320 -240 0 0 {name=l2065 lab=vbh}
C {lab_pin.sym} 320 -220 0 0 {name=l2066 lab=vcn}
C {lab_pin.sym} 320 -200 0 0 {name=l2067 lab=vcp}
C {lab_pin.sym} 320 -180 0 0 {name=l2068 lab=fa_c}
C {lab_pin.sym} 320 -160 0 0 {name=l2069 lab=fa_cb}
C {lab_pin.sym} 320 -140 0 0 {name=l2070 lab=fa_s}
C {lab_pin.sym} 320 -120 0 0 {name=l2071 lab=fa_sb}
C {lab_pin.sym} 320 -100 0 0 {name=l2072 lab=fa_r}
C {lab_pin.sym} 320 -80 0 0 {name=l2073 lab=fa_rb}
C {lab_pin.sym} 320 30 0 0 {name=l2074 lab=vdd}
C {lab_pin.sym} 320 50 0 0 {name=l2075 lab=vss}
C {lab_pin.sym} 320 70 0 0 {name=l2076 lab=bus}
C {lab_pin.sym} 320 90 0 0 {name=l2077 lab=vbp}
C {lab_pin.sym} 320 110 0 0 {name=l2078 lab=vbh}
C {lab_pin.sym} 320 130 0 0 {name=l2079 lab=vcn}
C {lab_pin.sym} 320 150 0 0 {name=l2080 lab=vcp}
C {lab_pin.sym} 320 170 0 0 {name=l2081 lab=fb_c}
C {lab_pin.sym} 320 190 0 0 {name=l2082 lab=fb_cb}
C {lab_pin.sym} 320 210 0 0 {name=l2083 lab=fb_s}
C {lab_pin.sym} 320 230 0 0 {name=l2084 lab=fb_sb}
C {lab_pin.sym} 320 250 0 0 {name=l2085 lab=fb_r}
C {lab_pin.sym} 320 270 0 0 {name=l2086 lab=fb_rb}
T {CASCODE GATE BIAS} 1900 150 0 0 0.3 0.3 {}
T {No capacitor on vcp or vcn. With 0.5 pF each, vcp was still 8.8 mV and vcn 1.6 mV high at the fine sample of a 250 ns write (tt, extracted), which the J sources turned into a write-length offset} 1900 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RP w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l2100 lab=vdd}
C {lab_pin.sym} 2000 330 0 0 {name=l2101 lab=vp1}
T {124 kohm at J/2: the J sources keep 0.25 V across them} 2045 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MPC l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l2102 lab=vp1}
C {lab_pin.sym} 1980 500 0 0 {name=l2103 lab=vcp}
C {lab_pin.sym} 2020 530 0 0 {name=l2104 lab=vcp}
C {lab_pin.sym} 2020 500 0 0 {name=l2105 lab=vdd}
T {half of the register's J-source cascode at J/2, the same density} 2045 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MPS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l2106 lab=vcp}
C {lab_pin.sym} 1980 700 0 0 {name=l2107 lab=vq}
C {lab_pin.sym} 2020 730 0 0 {name=l2108 lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=l2109 lab=vss}
T {sinks J/2: twice the width of the vcn branch's diode} 2045 735 0 0 0.2 0.2 {}
T {BOOSTER REFERENCE} 1900 850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 950 0 0 {name=MRJ l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 920 0 0 {name=l2120 lab=vdd}
C {lab_pin.sym} 1980 950 0 0 {name=l2121 lab=vbp}
C {lab_pin.sym} 2020 980 0 0 {name=l2122 lab=vref}
C {lab_pin.sym} 2020 950 0 0 {name=l2123 lab=vdd}
T {J/4 from vbp} 2045 905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1100 0 0 {name=RR w=0.5e-6 l=384e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1070 0 0 {name=l2124 lab=vref}
C {lab_pin.sym} 2000 1130 0 0 {name=l2125 lab=vss}
T {200 kohm: vref near 0.2 V, where the memory drain clears the memory's saturation at +FS and leaves the cascode 0.09 V under a 0.28 V bus at ff_hot. No capacitor, so a booster's start kicks vref for a few ns only} 2045 1085 0 0 0.2 0.2 {}
