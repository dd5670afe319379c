v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {bit latch} -56 -118 0 0 0.2 0.2 {}
T {@name} 30 104 0 0 0.15 0.15 {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=rdy dir=in}
L 4 -80 -80 -60 -80 {}
T {rdy} -56 -88 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outp dir=in}
L 4 -80 -40 -60 -40 {}
T {outp} -56 -48 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=outn dir=in}
L 4 -80 0 -60 0 {}
T {outn} -56 -8 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cv dir=in}
L 4 -80 40 -60 40 {}
T {cv} -56 32 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=clrb dir=in}
L 4 -80 80 -60 80 {}
T {clrb} -56 72 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=qp dir=out}
L 4 60 -80 80 -80 {}
T {qp} 56 -88 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=qn dir=out}
L 4 60 -40 80 -40 {}
T {qn} 56 -48 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=qpb dir=out}
L 4 60 0 80 0 {}
T {qpb} 56 -8 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=qnb dir=out}
L 4 60 40 80 40 {}
T {qnb} 56 32 0 1 0.15 0.15 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vddg dir=inout}
L 7 -40 100 -40 120 {}
T {vddg} -46 96 3 0 0.12 0.12 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vdd dir=inout}
L 7 -20 100 -20 120 {}
T {vdd} -26 96 3 0 0.12 0.12 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} -6 96 3 0 0.12 0.12 {}
