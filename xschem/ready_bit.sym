v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {ready bit} -66 -238 0 0 0.2 0.2 {}
T {@name} 40 224 0 0 0.15 0.15 {}
P 4 5 -70 -220 70 -220 70 220 -70 220 -70 -220 {}
B 5 -92.5 -202.5 -87.5 -197.5 {name=rdy dir=in}
L 4 -90 -200 -70 -200 {}
T {rdy} -66 -208 0 0 0.15 0.15 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=outp dir=in}
L 4 -90 -160 -70 -160 {}
T {outp} -66 -168 0 0 0.15 0.15 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=outn dir=in}
L 4 -90 -120 -70 -120 {}
T {outn} -66 -128 0 0 0.15 0.15 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=cv dir=in}
L 4 -90 -80 -70 -80 {}
T {cv} -66 -88 0 0 0.15 0.15 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=cvs dir=in}
L 4 -90 -40 -70 -40 {}
T {cvs} -66 -48 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=drive dir=in}
L 4 -90 0 -70 0 {}
T {drive} -66 -8 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=clrb dir=in}
L 4 -90 40 -70 40 {}
T {clrb} -66 32 0 0 0.15 0.15 {}
B 5 -92.5 77.5 -87.5 82.5 {name=calb dir=in}
L 4 -90 80 -70 80 {}
T {calb} -66 72 0 0 0.15 0.15 {}
B 5 -92.5 117.5 -87.5 122.5 {name=hold dir=in}
L 4 -90 120 -70 120 {}
T {hold} -66 112 0 0 0.15 0.15 {}
B 5 -92.5 157.5 -87.5 162.5 {name=gp dir=in}
L 4 -90 160 -70 160 {}
T {gp} -66 152 0 0 0.15 0.15 {}
B 5 -92.5 197.5 -87.5 202.5 {name=gn dir=in}
L 4 -90 200 -70 200 {}
T {gn} -66 192 0 0 0.15 0.15 {}
B 5 87.5 -202.5 92.5 -197.5 {name=qp dir=out}
L 4 70 -200 90 -200 {}
T {qp} 66 -208 0 1 0.15 0.15 {}
B 5 87.5 -162.5 92.5 -157.5 {name=qn dir=out}
L 4 70 -160 90 -160 {}
T {qn} 66 -168 0 1 0.15 0.15 {}
B 5 87.5 -122.5 92.5 -117.5 {name=qpb dir=out}
L 4 70 -120 90 -120 {}
T {qpb} 66 -128 0 1 0.15 0.15 {}
B 5 87.5 -82.5 92.5 -77.5 {name=decb dir=out}
L 4 70 -80 90 -80 {}
T {decb} 66 -88 0 1 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=dec dir=out}
L 4 70 -40 90 -40 {}
T {dec} 66 -48 0 1 0.15 0.15 {}
B 5 87.5 -2.5 92.5 2.5 {name=xp dir=out}
L 4 70 0 90 0 {}
T {xp} 66 -8 0 1 0.15 0.15 {}
B 5 87.5 37.5 92.5 42.5 {name=xn dir=out}
L 4 70 40 90 40 {}
T {xn} 66 32 0 1 0.15 0.15 {}
B 5 87.5 77.5 92.5 82.5 {name=fire dir=out}
L 4 70 80 90 80 {}
T {fire} 66 72 0 1 0.15 0.15 {}
B 5 -52.5 237.5 -47.5 242.5 {name=vddg dir=inout}
L 7 -50 220 -50 240 {}
T {vddg} -56 216 3 0 0.12 0.12 {}
B 5 -32.5 237.5 -27.5 242.5 {name=vdd dir=inout}
L 7 -30 220 -30 240 {}
T {vdd} -36 216 3 0 0.12 0.12 {}
B 5 -12.5 237.5 -7.5 242.5 {name=vss dir=inout}
L 7 -10 220 -10 240 {}
T {vss} -16 216 3 0 0.12 0.12 {}
