v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 0 {}
L 4 60 0 -60 0 {}
L 4 -60 0 -60 -120 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
T {vdd} -55 -105 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
T {vss} -55 -85 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vbp dir=inout}
T {vbp} -55 -65 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
T {in} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=out dir=out}
T {out} -55 -25 0 0 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 5 0 0 0.25 0.25 {}
