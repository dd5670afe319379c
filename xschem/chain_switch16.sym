v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {switches, weight 16} -66 -198 0 0 0.2 0.2 {}
T {@name} 40 184 0 0 0.15 0.15 {}
P 4 5 -70 -180 70 -180 70 180 -70 180 -70 -180 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=xp dir=in}
L 4 -90 -160 -70 -160 {}
T {xp} -66 -168 0 0 0.15 0.15 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=xn dir=in}
L 4 -90 -120 -70 -120 {}
T {xn} -66 -128 0 0 0.15 0.15 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=qp dir=in}
L 4 -90 -80 -70 -80 {}
T {qp} -66 -88 0 0 0.15 0.15 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=qn dir=in}
L 4 -90 -40 -70 -40 {}
T {qn} -66 -48 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=hold dir=in}
L 4 -90 0 -70 0 {}
T {hold} -66 -8 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=pdb dir=in}
L 4 -90 40 -70 40 {}
T {pdb} -66 32 0 0 0.15 0.15 {}
B 5 -92.5 77.5 -87.5 82.5 {name=calb dir=in}
L 4 -90 80 -70 80 {}
T {calb} -66 72 0 0 0.15 0.15 {}
B 5 -92.5 117.5 -87.5 122.5 {name=cvb dir=in}
L 4 -90 120 -70 120 {}
T {cvb} -66 112 0 0 0.15 0.15 {}
B 5 -92.5 157.5 -87.5 162.5 {name=cvs dir=in}
L 4 -90 160 -70 160 {}
T {cvs} -66 152 0 0 0.15 0.15 {}
B 5 87.5 -162.5 92.5 -157.5 {name=gp dir=out}
L 4 70 -160 90 -160 {}
T {gp} 66 -168 0 1 0.15 0.15 {}
B 5 87.5 -122.5 92.5 -117.5 {name=gn dir=out}
L 4 70 -120 90 -120 {}
T {gn} 66 -128 0 1 0.15 0.15 {}
B 5 87.5 -82.5 92.5 -77.5 {name=bp dir=out}
L 4 70 -80 90 -80 {}
T {bp} 66 -88 0 1 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=bn dir=out}
L 4 70 -40 90 -40 {}
T {bn} 66 -48 0 1 0.15 0.15 {}
B 5 -52.5 197.5 -47.5 202.5 {name=vrefp dir=inout}
L 7 -50 180 -50 200 {}
T {vrefp} -56 176 3 0 0.12 0.12 {}
B 5 -32.5 197.5 -27.5 202.5 {name=vrefn dir=inout}
L 7 -30 180 -30 200 {}
T {vrefn} -36 176 3 0 0.12 0.12 {}
B 5 -12.5 197.5 -7.5 202.5 {name=vcm dir=inout}
L 7 -10 180 -10 200 {}
T {vcm} -16 176 3 0 0.12 0.12 {}
B 5 7.5 197.5 12.5 202.5 {name=vdd dir=inout}
L 7 10 180 10 200 {}
T {vdd} 4 176 3 0 0.12 0.12 {}
B 5 27.5 197.5 32.5 202.5 {name=vss dir=inout}
L 7 30 180 30 200 {}
T {vss} 24 176 3 0 0.12 0.12 {}
