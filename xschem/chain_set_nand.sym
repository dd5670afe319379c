v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {chain_set_nand} -46 -118 0 0 0.2 0.2 {}
T {@name} 20 104 0 0 0.15 0.15 {}
P 4 5 -50 -100 50 -100 50 100 -50 100 -50 -100 {}
B 5 -72.5 -82.5 -67.5 -77.5 {name=a dir=in}
L 4 -70 -80 -50 -80 {}
T {a} -46 -88 0 0 0.15 0.15 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=b dir=in}
L 4 -70 -40 -50 -40 {}
T {b} -46 -48 0 0 0.15 0.15 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=c dir=in}
L 4 -70 0 -50 0 {}
T {c} -46 -8 0 0 0.15 0.15 {}
B 5 -72.5 37.5 -67.5 42.5 {name=d dir=in}
L 4 -70 40 -50 40 {}
T {d} -46 32 0 0 0.15 0.15 {}
B 5 -72.5 77.5 -67.5 82.5 {name=e dir=in}
L 4 -70 80 -50 80 {}
T {e} -46 72 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
L 4 50 0 70 0 {}
T {y} 46 -8 0 1 0.15 0.15 {}
B 5 -32.5 117.5 -27.5 122.5 {name=vddg dir=inout}
L 7 -30 100 -30 120 {}
T {vddg} -36 96 3 0 0.12 0.12 {}
B 5 -12.5 117.5 -7.5 122.5 {name=vdd dir=inout}
L 7 -10 100 -10 120 {}
T {vdd} -16 96 3 0 0.12 0.12 {}
B 5 7.5 117.5 12.5 122.5 {name=vss dir=inout}
L 7 10 100 10 120 {}
T {vss} 4 96 3 0 0.12 0.12 {}
