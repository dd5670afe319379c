v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {bit latch} -56 -158 0 0 0.2 0.2 {}
T {@name} 30 144 0 0 0.15 0.15 {}
P 4 5 -60 -140 60 -140 60 140 -60 140 -60 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=rdy dir=in}
L 4 -80 -120 -60 -120 {}
T {rdy} -56 -128 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=outp dir=in}
L 4 -80 -80 -60 -80 {}
T {outp} -56 -88 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outn dir=in}
L 4 -80 -40 -60 -40 {}
T {outn} -56 -48 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=cv dir=in}
L 4 -80 0 -60 0 {}
T {cv} -56 -8 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clrb dir=in}
L 4 -80 40 -60 40 {}
T {clrb} -56 32 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=start dir=in}
L 4 -80 80 -60 80 {}
T {start} -56 72 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=cal dir=in}
L 4 -80 120 -60 120 {}
T {cal} -56 112 0 0 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=qp dir=out}
L 4 60 -120 80 -120 {}
T {qp} 56 -128 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=qn dir=out}
L 4 60 -80 80 -80 {}
T {qn} 56 -88 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=qpb dir=out}
L 4 60 -40 80 -40 {}
T {qpb} 56 -48 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=qnb dir=out}
L 4 60 0 80 0 {}
T {qnb} 56 -8 0 1 0.15 0.15 {}
B 5 -42.5 157.5 -37.5 162.5 {name=vddg dir=inout}
L 7 -40 140 -40 160 {}
T {vddg} -46 136 3 0 0.12 0.12 {}
B 5 -22.5 157.5 -17.5 162.5 {name=vdd dir=inout}
L 7 -20 140 -20 160 {}
T {vdd} -26 136 3 0 0.12 0.12 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 7 0 140 0 160 {}
T {vss} -6 136 3 0 0.12 0.12 {}
