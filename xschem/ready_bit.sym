v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {ready bit} -66 -278 0 0 0.2 0.2 {}
T {@name} 40 264 0 0 0.15 0.15 {}
P 4 5 -70 -260 70 -260 70 260 -70 260 -70 -260 {}
B 5 -92.5 -242.5 -87.5 -237.5 {name=rdy dir=in}
L 4 -90 -240 -70 -240 {}
T {rdy} -66 -248 0 0 0.15 0.15 {}
B 5 -92.5 -202.5 -87.5 -197.5 {name=outp dir=in}
L 4 -90 -200 -70 -200 {}
T {outp} -66 -208 0 0 0.15 0.15 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=outn dir=in}
L 4 -90 -160 -70 -160 {}
T {outn} -66 -168 0 0 0.15 0.15 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=cv dir=in}
L 4 -90 -120 -70 -120 {}
T {cv} -66 -128 0 0 0.15 0.15 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=cvs dir=in}
L 4 -90 -80 -70 -80 {}
T {cvs} -66 -88 0 0 0.15 0.15 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=drive dir=in}
L 4 -90 -40 -70 -40 {}
T {drive} -66 -48 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=clrb dir=in}
L 4 -90 0 -70 0 {}
T {clrb} -66 -8 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=calb dir=in}
L 4 -90 40 -70 40 {}
T {calb} -66 32 0 0 0.15 0.15 {}
B 5 -92.5 77.5 -87.5 82.5 {name=hold dir=in}
L 4 -90 80 -70 80 {}
T {hold} -66 72 0 0 0.15 0.15 {}
B 5 -92.5 117.5 -87.5 122.5 {name=gp dir=in}
L 4 -90 120 -70 120 {}
T {gp} -66 112 0 0 0.15 0.15 {}
B 5 -92.5 157.5 -87.5 162.5 {name=gn dir=in}
L 4 -90 160 -70 160 {}
T {gn} -66 152 0 0 0.15 0.15 {}
B 5 -92.5 197.5 -87.5 202.5 {name=start dir=in}
L 4 -90 200 -70 200 {}
T {start} -66 192 0 0 0.15 0.15 {}
B 5 -92.5 237.5 -87.5 242.5 {name=cal dir=in}
L 4 -90 240 -70 240 {}
T {cal} -66 232 0 0 0.15 0.15 {}
B 5 87.5 -242.5 92.5 -237.5 {name=qp dir=out}
L 4 70 -240 90 -240 {}
T {qp} 66 -248 0 1 0.15 0.15 {}
B 5 87.5 -202.5 92.5 -197.5 {name=qn dir=out}
L 4 70 -200 90 -200 {}
T {qn} 66 -208 0 1 0.15 0.15 {}
B 5 87.5 -162.5 92.5 -157.5 {name=qpb dir=out}
L 4 70 -160 90 -160 {}
T {qpb} 66 -168 0 1 0.15 0.15 {}
B 5 87.5 -122.5 92.5 -117.5 {name=decb dir=out}
L 4 70 -120 90 -120 {}
T {decb} 66 -128 0 1 0.15 0.15 {}
B 5 87.5 -82.5 92.5 -77.5 {name=dec dir=out}
L 4 70 -80 90 -80 {}
T {dec} 66 -88 0 1 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=xp dir=out}
L 4 70 -40 90 -40 {}
T {xp} 66 -48 0 1 0.15 0.15 {}
B 5 87.5 -2.5 92.5 2.5 {name=xn dir=out}
L 4 70 0 90 0 {}
T {xn} 66 -8 0 1 0.15 0.15 {}
B 5 87.5 37.5 92.5 42.5 {name=fire dir=out}
L 4 70 40 90 40 {}
T {fire} 66 32 0 1 0.15 0.15 {}
B 5 -52.5 277.5 -47.5 282.5 {name=vddg dir=inout}
L 7 -50 260 -50 280 {}
T {vddg} -56 256 3 0 0.12 0.12 {}
B 5 -32.5 277.5 -27.5 282.5 {name=vdd dir=inout}
L 7 -30 260 -30 280 {}
T {vdd} -36 256 3 0 0.12 0.12 {}
B 5 -12.5 277.5 -7.5 282.5 {name=vss dir=inout}
L 7 -10 260 -10 280 {}
T {vss} -16 256 3 0 0.12 0.12 {}
