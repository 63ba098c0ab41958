v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdd dir=inout}
T {vdd} -55 -95 0 0 0.15 0.15 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vss dir=inout}
T {vss} -55 -75 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=bus dir=inout}
T {bus} -55 -55 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vbp dir=inout}
T {vbp} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vref dir=inout}
T {vref} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vcp dir=inout}
T {vcp} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=c dir=in}
T {c} -55 25 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=cb dir=in}
T {cb} -55 45 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=wr dir=in}
T {wr} -55 65 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=wrb dir=in}
T {wrb} -55 85 0 0 0.15 0.15 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.25 0.25 {}
