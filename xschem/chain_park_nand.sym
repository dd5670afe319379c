v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {chain_park_nand} -36 -78 0 0 0.2 0.2 {}
T {@name} 10 64 0 0 0.15 0.15 {}
P 4 5 -40 -60 40 -60 40 60 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=a dir=in}
L 4 -60 -40 -40 -40 {}
T {a} -36 -48 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=b dir=in}
L 4 -60 0 -40 0 {}
T {b} -36 -8 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=c dir=in}
L 4 -60 40 -40 40 {}
T {c} -36 32 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 40 0 60 0 {}
T {y} 36 -8 0 1 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vdd dir=inout}
L 7 -20 60 -20 80 {}
T {vdd} -26 56 3 0 0.12 0.12 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} -6 56 3 0 0.12 0.12 {}
