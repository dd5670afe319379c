v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -182 0 0 0.2 0.2 {}
P 4 5 130 -170 -130 -170 -130 170 130 170 130 -170 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=vinp dir=in}
L 4 -150 -160 -130 -160 {}
T {vinp} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=vinn dir=in}
L 4 -150 -140 -130 -140 {}
T {vinn} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=vcmt dir=in}
L 4 -150 -120 -130 -120 {}
T {vcmt} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=clk dir=in}
L 4 -150 -100 -130 -100 {}
T {clk} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=cal dir=in}
L 4 -150 -80 -130 -80 {}
T {cal} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=pd dir=in}
L 4 -150 -60 -130 -60 {}
T {pd} -125 -64 0 0 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=tp dir=inout}
L 7 130 -160 150 -160 {}
T {tp} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=tn dir=inout}
L 7 130 -140 150 -140 {}
T {tn} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=bp16 dir=inout}
L 7 130 -120 150 -120 {}
T {bp16} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=bp8 dir=inout}
L 7 130 -100 150 -100 {}
T {bp8} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=bp4 dir=inout}
L 7 130 -80 150 -80 {}
T {bp4} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=bp2 dir=inout}
L 7 130 -60 150 -60 {}
T {bp2} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=bp1 dir=inout}
L 7 130 -40 150 -40 {}
T {bp1} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=bpd dir=inout}
L 7 130 -20 150 -20 {}
T {bpd} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=bn16 dir=inout}
L 7 130 0 150 0 {}
T {bn16} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=bn8 dir=inout}
L 7 130 20 150 20 {}
T {bn8} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=bn4 dir=inout}
L 7 130 40 150 40 {}
T {bn4} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=bn2 dir=inout}
L 7 130 60 150 60 {}
T {bn2} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=bn1 dir=inout}
L 7 130 80 150 80 {}
T {bn1} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=bnd dir=inout}
L 7 130 100 150 100 {}
T {bnd} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=conv dir=out}
L 4 130 120 150 120 {}
T {conv} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=vdd dir=inout}
L 7 130 140 150 140 {}
T {vdd} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=vss dir=inout}
L 7 130 160 150 160 {}
T {vss} 125 156 0 1 0.2 0.2 {}
