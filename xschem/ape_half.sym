v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
T {vdd} -55 -125 0 0 0.15 0.15 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vss dir=inout}
T {vss} -55 -105 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=bus dir=inout}
T {bus} -55 -85 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vbp dir=inout}
T {vbp} -55 -65 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vbn dir=inout}
T {vbn} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcn dir=inout}
T {vcn} -55 -25 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcp dir=inout}
T {vcp} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=c dir=in}
T {c} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cb dir=in}
T {cb} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=s dir=in}
T {s} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=sb dir=in}
T {sb} -55 75 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=r dir=in}
T {r} -55 95 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=rb dir=in}
T {rb} -55 115 0 0 0.15 0.15 {}
T {@symname} -40 -160 0 0 0.25 0.25 {}
T {@name} -40 145 0 0 0.25 0.25 {}
