v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {chain_deadline_inv} -46 -38 0 0 0.2 0.2 {}
T {@name} 20 24 0 0 0.15 0.15 {}
P 4 5 -50 -20 50 -20 50 20 -50 20 -50 -20 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=a dir=in}
L 4 -70 0 -50 0 {}
T {a} -46 -8 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
L 4 50 0 70 0 {}
T {y} 46 -8 0 1 0.15 0.15 {}
B 5 -32.5 37.5 -27.5 42.5 {name=vddg dir=inout}
L 7 -30 20 -30 40 {}
T {vddg} -36 16 3 0 0.12 0.12 {}
B 5 -12.5 37.5 -7.5 42.5 {name=vdd dir=inout}
L 7 -10 20 -10 40 {}
T {vdd} -16 16 3 0 0.12 0.12 {}
B 5 7.5 37.5 12.5 42.5 {name=vss dir=inout}
L 7 10 20 10 40 {}
T {vss} 4 16 3 0 0.12 0.12 {}
