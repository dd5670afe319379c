v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {chain_code_nor} -36 -58 0 0 0.2 0.2 {}
T {@name} 10 44 0 0 0.15 0.15 {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
L 4 -60 -20 -40 -20 {}
T {a} -36 -28 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
L 4 -60 20 -40 20 {}
T {b} -36 12 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 40 0 60 0 {}
T {y} 36 -8 0 1 0.15 0.15 {}
B 5 -22.5 57.5 -17.5 62.5 {name=vdd dir=inout}
L 7 -20 40 -20 60 {}
T {vdd} -26 36 3 0 0.12 0.12 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
T {vss} -6 36 3 0 0.12 0.12 {}
