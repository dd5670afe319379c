v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {ready bit} -66 -218 0 0 0.2 0.2 {}
T {@name} 40 204 0 0 0.15 0.15 {}
P 4 5 -70 -200 70 -200 70 200 -70 200 -70 -200 {}
B 5 -92.5 -182.5 -87.5 -177.5 {name=rdy dir=in}
L 4 -90 -180 -70 -180 {}
T {rdy} -66 -188 0 0 0.15 0.15 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=outp dir=in}
L 4 -90 -140 -70 -140 {}
T {outp} -66 -148 0 0 0.15 0.15 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=outn dir=in}
L 4 -90 -100 -70 -100 {}
T {outn} -66 -108 0 0 0.15 0.15 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=cv dir=in}
L 4 -90 -60 -70 -60 {}
T {cv} -66 -68 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=cvs dir=in}
L 4 -90 -20 -70 -20 {}
T {cvs} -66 -28 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=clrb dir=in}
L 4 -90 20 -70 20 {}
T {clrb} -66 12 0 0 0.15 0.15 {}
B 5 -92.5 57.5 -87.5 62.5 {name=calb dir=in}
L 4 -90 60 -70 60 {}
T {calb} -66 52 0 0 0.15 0.15 {}
B 5 -92.5 97.5 -87.5 102.5 {name=hold dir=in}
L 4 -90 100 -70 100 {}
T {hold} -66 92 0 0 0.15 0.15 {}
B 5 -92.5 137.5 -87.5 142.5 {name=gp dir=in}
L 4 -90 140 -70 140 {}
T {gp} -66 132 0 0 0.15 0.15 {}
B 5 -92.5 177.5 -87.5 182.5 {name=gn dir=in}
L 4 -90 180 -70 180 {}
T {gn} -66 172 0 0 0.15 0.15 {}
B 5 87.5 -182.5 92.5 -177.5 {name=qp dir=out}
L 4 70 -180 90 -180 {}
T {qp} 66 -188 0 1 0.15 0.15 {}
B 5 87.5 -142.5 92.5 -137.5 {name=qn dir=out}
L 4 70 -140 90 -140 {}
T {qn} 66 -148 0 1 0.15 0.15 {}
B 5 87.5 -102.5 92.5 -97.5 {name=qpb dir=out}
L 4 70 -100 90 -100 {}
T {qpb} 66 -108 0 1 0.15 0.15 {}
B 5 87.5 -62.5 92.5 -57.5 {name=decb dir=out}
L 4 70 -60 90 -60 {}
T {decb} 66 -68 0 1 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=dec dir=out}
L 4 70 -20 90 -20 {}
T {dec} 66 -28 0 1 0.15 0.15 {}
B 5 87.5 17.5 92.5 22.5 {name=xp dir=out}
L 4 70 20 90 20 {}
T {xp} 66 12 0 1 0.15 0.15 {}
B 5 87.5 57.5 92.5 62.5 {name=xn dir=out}
L 4 70 60 90 60 {}
T {xn} 66 52 0 1 0.15 0.15 {}
B 5 87.5 97.5 92.5 102.5 {name=fire dir=out}
L 4 70 100 90 100 {}
T {fire} 66 92 0 1 0.15 0.15 {}
B 5 -52.5 217.5 -47.5 222.5 {name=vddg dir=inout}
L 7 -50 200 -50 220 {}
T {vddg} -56 196 3 0 0.12 0.12 {}
B 5 -32.5 217.5 -27.5 222.5 {name=vdd dir=inout}
L 7 -30 200 -30 220 {}
T {vdd} -36 196 3 0 0.12 0.12 {}
B 5 -12.5 217.5 -7.5 222.5 {name=vss dir=inout}
L 7 -10 200 -10 220 {}
T {vss} -16 196 3 0 0.12 0.12 {}
