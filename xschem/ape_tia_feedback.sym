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
L 4 60 -120 60 -40 {}
L 4 60 -40 -60 -40 {}
L 4 -60 -40 -60 -120 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=in dir=inout}
T {in} -55 -105 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=out dir=inout}
T {out} -55 -85 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
T {vss} -55 -65 0 0 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 -35 0 0 0.25 0.25 {}
