v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {code bit} -56 -98 0 0 0.2 0.2 {}
T {@name} 30 84 0 0 0.15 0.15 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=decb dir=in}
L 4 -80 -60 -60 -60 {}
T {decb} -56 -68 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=before dir=in}
L 4 -80 -20 -60 -20 {}
T {before} -56 -28 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=qpb dir=in}
L 4 -80 20 -60 20 {}
T {qpb} -56 12 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=asleep dir=in}
L 4 -80 60 -60 60 {}
T {asleep} -56 52 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=d dir=out}
L 4 60 0 80 0 {}
T {d} 56 -8 0 1 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vddg dir=inout}
L 7 -40 80 -40 100 {}
T {vddg} -46 76 3 0 0.12 0.12 {}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
L 7 -20 80 -20 100 {}
T {vdd} -26 76 3 0 0.12 0.12 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} -6 76 3 0 0.12 0.12 {}
