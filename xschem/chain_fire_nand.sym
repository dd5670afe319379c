v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {chain_fire_nand} -46 -58 0 0 0.2 0.2 {}
T {@name} 20 44 0 0 0.15 0.15 {}
P 4 5 -50 -40 50 -40 50 40 -50 40 -50 -40 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=a dir=in}
L 4 -70 -20 -50 -20 {}
T {a} -46 -28 0 0 0.15 0.15 {}
B 5 -72.5 17.5 -67.5 22.5 {name=b dir=in}
L 4 -70 20 -50 20 {}
T {b} -46 12 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
L 4 50 0 70 0 {}
T {y} 46 -8 0 1 0.15 0.15 {}
B 5 -32.5 57.5 -27.5 62.5 {name=vddg dir=inout}
L 7 -30 40 -30 60 {}
T {vddg} -36 36 3 0 0.12 0.12 {}
B 5 -12.5 57.5 -7.5 62.5 {name=vdd dir=inout}
L 7 -10 40 -10 60 {}
T {vdd} -16 36 3 0 0.12 0.12 {}
B 5 7.5 57.5 12.5 62.5 {name=vss dir=inout}
L 7 10 40 10 60 {}
T {vss} 4 36 3 0 0.12 0.12 {}
