v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {chain_drive_nor} -46 -78 0 0 0.2 0.2 {}
T {@name} 20 64 0 0 0.15 0.15 {}
P 4 5 -50 -60 50 -60 50 60 -50 60 -50 -60 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=a dir=in}
L 4 -70 -40 -50 -40 {}
T {a} -46 -48 0 0 0.15 0.15 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=b dir=in}
L 4 -70 0 -50 0 {}
T {b} -46 -8 0 0 0.15 0.15 {}
B 5 -72.5 37.5 -67.5 42.5 {name=c dir=in}
L 4 -70 40 -50 40 {}
T {c} -46 32 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
L 4 50 0 70 0 {}
T {y} 46 -8 0 1 0.15 0.15 {}
B 5 -32.5 77.5 -27.5 82.5 {name=vddg dir=inout}
L 7 -30 60 -30 80 {}
T {vddg} -36 56 3 0 0.12 0.12 {}
B 5 -12.5 77.5 -7.5 82.5 {name=vdd dir=inout}
L 7 -10 60 -10 80 {}
T {vdd} -16 56 3 0 0.12 0.12 {}
B 5 7.5 77.5 12.5 82.5 {name=vss dir=inout}
L 7 10 60 10 80 {}
T {vss} 4 56 3 0 0.12 0.12 {}
