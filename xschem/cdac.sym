v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -172 0 0 0.2 0.2 {}
P 4 5 130 -160 -130 -160 -130 160 130 160 130 -160 {}
B 5 147.5 -152.5 152.5 -147.5 {name=tp dir=inout}
L 7 130 -150 150 -150 {}
T {tp} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=tn dir=inout}
L 7 130 -130 150 -130 {}
T {tn} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=bp16 dir=inout}
L 7 130 -110 150 -110 {}
T {bp16} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=bp8 dir=inout}
L 7 130 -90 150 -90 {}
T {bp8} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=bp4 dir=inout}
L 7 130 -70 150 -70 {}
T {bp4} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=bp2 dir=inout}
L 7 130 -50 150 -50 {}
T {bp2} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=bp1 dir=inout}
L 7 130 -30 150 -30 {}
T {bp1} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=bpd dir=inout}
L 7 130 -10 150 -10 {}
T {bpd} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=bn16 dir=inout}
L 7 130 10 150 10 {}
T {bn16} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=bn8 dir=inout}
L 7 130 30 150 30 {}
T {bn8} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=bn4 dir=inout}
L 7 130 50 150 50 {}
T {bn4} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=bn2 dir=inout}
L 7 130 70 150 70 {}
T {bn2} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=bn1 dir=inout}
L 7 130 90 150 90 {}
T {bn1} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=bnd dir=inout}
L 7 130 110 150 110 {}
T {bnd} 125 106 0 1 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=vrefp dir=in}
L 4 -150 -150 -130 -150 {}
T {vrefp} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=vrefn dir=in}
L 4 -150 -130 -130 -130 {}
T {vrefn} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=vcm dir=in}
L 4 -150 -110 -130 -110 {}
T {vcm} -125 -114 0 0 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=vdd dir=inout}
L 7 130 130 150 130 {}
T {vdd} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=vss dir=inout}
L 7 130 150 150 150 {}
T {vss} 125 146 0 1 0.2 0.2 {}
