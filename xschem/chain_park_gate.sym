v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {chain_park_gate} -36 -138 0 0 0.2 0.2 {}
T {@name} 10 124 0 0 0.15 0.15 {}
P 4 5 -40 -120 40 -120 40 120 -40 120 -40 -120 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=pdb dir=in}
L 4 -60 -100 -40 -100 {}
T {pdb} -36 -108 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=calb dir=in}
L 4 -60 -60 -40 -60 {}
T {calb} -36 -68 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=cvb dir=in}
L 4 -60 -20 -40 -20 {}
T {cvb} -36 -28 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=cvs dir=in}
L 4 -60 20 -40 20 {}
T {cvs} -36 12 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=qp dir=in}
L 4 -60 60 -40 60 {}
T {qp} -36 52 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=qn dir=in}
L 4 -60 100 -40 100 {}
T {qn} -36 92 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=park dir=out}
L 4 40 0 60 0 {}
T {park} 36 -8 0 1 0.15 0.15 {}
B 5 -22.5 137.5 -17.5 142.5 {name=vdd dir=inout}
L 7 -20 120 -20 140 {}
T {vdd} -26 116 3 0 0.12 0.12 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 7 0 120 0 140 {}
T {vss} -6 116 3 0 0.12 0.12 {}
