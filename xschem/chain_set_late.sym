v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {chain_set_late} -46 -138 0 0 0.2 0.2 {}
T {@name} 20 124 0 0 0.15 0.15 {}
P 4 5 -50 -120 50 -120 50 120 -50 120 -50 -120 {}
B 5 -72.5 -102.5 -67.5 -97.5 {name=a dir=in}
L 4 -70 -100 -50 -100 {}
T {a} -46 -108 0 0 0.15 0.15 {}
B 5 -72.5 -62.5 -67.5 -57.5 {name=b dir=in}
L 4 -70 -60 -50 -60 {}
T {b} -46 -68 0 0 0.15 0.15 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=c dir=in}
L 4 -70 -20 -50 -20 {}
T {c} -46 -28 0 0 0.15 0.15 {}
B 5 -72.5 17.5 -67.5 22.5 {name=d dir=in}
L 4 -70 20 -50 20 {}
T {d} -46 12 0 0 0.15 0.15 {}
B 5 -72.5 57.5 -67.5 62.5 {name=e dir=in}
L 4 -70 60 -50 60 {}
T {e} -46 52 0 0 0.15 0.15 {}
B 5 -72.5 97.5 -67.5 102.5 {name=f dir=in}
L 4 -70 100 -50 100 {}
T {f} -46 92 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
L 4 50 0 70 0 {}
T {y} 46 -8 0 1 0.15 0.15 {}
B 5 -32.5 137.5 -27.5 142.5 {name=vddg dir=inout}
L 7 -30 120 -30 140 {}
T {vddg} -36 116 3 0 0.12 0.12 {}
B 5 -12.5 137.5 -7.5 142.5 {name=vdd dir=inout}
L 7 -10 120 -10 140 {}
T {vdd} -16 116 3 0 0.12 0.12 {}
B 5 7.5 137.5 12.5 142.5 {name=vss dir=inout}
L 7 10 120 10 140 {}
T {vss} 4 116 3 0 0.12 0.12 {}
