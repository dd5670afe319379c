v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {chain_set_nand} -46 -98 0 0 0.2 0.2 {}
T {@name} 20 84 0 0 0.15 0.15 {}
P 4 5 -50 -80 50 -80 50 80 -50 80 -50 -80 {}
B 5 -72.5 -62.5 -67.5 -57.5 {name=a dir=in}
L 4 -70 -60 -50 -60 {}
T {a} -46 -68 0 0 0.15 0.15 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=b dir=in}
L 4 -70 -20 -50 -20 {}
T {b} -46 -28 0 0 0.15 0.15 {}
B 5 -72.5 17.5 -67.5 22.5 {name=c dir=in}
L 4 -70 20 -50 20 {}
T {c} -46 12 0 0 0.15 0.15 {}
B 5 -72.5 57.5 -67.5 62.5 {name=d dir=in}
L 4 -70 60 -50 60 {}
T {d} -46 52 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
L 4 50 0 70 0 {}
T {y} 46 -8 0 1 0.15 0.15 {}
B 5 -32.5 97.5 -27.5 102.5 {name=vddg dir=inout}
L 7 -30 80 -30 100 {}
T {vddg} -36 76 3 0 0.12 0.12 {}
B 5 -12.5 97.5 -7.5 102.5 {name=vdd dir=inout}
L 7 -10 80 -10 100 {}
T {vdd} -16 76 3 0 0.12 0.12 {}
B 5 7.5 97.5 12.5 102.5 {name=vss dir=inout}
L 7 10 80 10 100 {}
T {vss} 4 76 3 0 0.12 0.12 {}
