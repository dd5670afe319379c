v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -282 0 0 0.2 0.2 {}
P 4 5 130 -270 -130 -270 -130 270 130 270 130 -270 {}
B 5 -152.5 -262.5 -147.5 -257.5 {name=conv dir=in}
L 4 -150 -260 -130 -260 {}
T {conv} -125 -264 0 0 0.2 0.2 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=cal dir=in}
L 4 -150 -240 -130 -240 {}
T {cal} -125 -244 0 0 0.2 0.2 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=pd dir=in}
L 4 -150 -220 -130 -220 {}
T {pd} -125 -224 0 0 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=outp1 dir=in}
L 4 -150 -200 -130 -200 {}
T {outp1} -125 -204 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=outn1 dir=in}
L 4 -150 -180 -130 -180 {}
T {outn1} -125 -184 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=rdy1 dir=in}
L 4 -150 -160 -130 -160 {}
T {rdy1} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=outp2 dir=in}
L 4 -150 -140 -130 -140 {}
T {outp2} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=outn2 dir=in}
L 4 -150 -120 -130 -120 {}
T {outn2} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=rdy2 dir=in}
L 4 -150 -100 -130 -100 {}
T {rdy2} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=outp3 dir=in}
L 4 -150 -80 -130 -80 {}
T {outp3} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=outn3 dir=in}
L 4 -150 -60 -130 -60 {}
T {outn3} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=rdy3 dir=in}
L 4 -150 -40 -130 -40 {}
T {rdy3} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=outp4 dir=in}
L 4 -150 -20 -130 -20 {}
T {outp4} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=outn4 dir=in}
L 4 -150 0 -130 0 {}
T {outn4} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=rdy4 dir=in}
L 4 -150 20 -130 20 {}
T {rdy4} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=outp5 dir=in}
L 4 -150 40 -130 40 {}
T {outp5} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=outn5 dir=in}
L 4 -150 60 -130 60 {}
T {outn5} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=rdy5 dir=in}
L 4 -150 80 -130 80 {}
T {rdy5} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=outp6 dir=in}
L 4 -150 100 -130 100 {}
T {outp6} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=outn6 dir=in}
L 4 -150 120 -130 120 {}
T {outn6} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=rdy6 dir=in}
L 4 -150 140 -130 140 {}
T {rdy6} -125 136 0 0 0.2 0.2 {}
B 5 147.5 -262.5 152.5 -257.5 {name=fire1 dir=out}
L 4 130 -260 150 -260 {}
T {fire1} 125 -264 0 1 0.2 0.2 {}
B 5 147.5 -242.5 152.5 -237.5 {name=fire2 dir=out}
L 4 130 -240 150 -240 {}
T {fire2} 125 -244 0 1 0.2 0.2 {}
B 5 147.5 -222.5 152.5 -217.5 {name=fire3 dir=out}
L 4 130 -220 150 -220 {}
T {fire3} 125 -224 0 1 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=fire4 dir=out}
L 4 130 -200 150 -200 {}
T {fire4} 125 -204 0 1 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=fire5 dir=out}
L 4 130 -180 150 -180 {}
T {fire5} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=fire6 dir=out}
L 4 130 -160 150 -160 {}
T {fire6} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=bp16 dir=inout}
L 7 130 -140 150 -140 {}
T {bp16} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=bp8 dir=inout}
L 7 130 -120 150 -120 {}
T {bp8} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=bp4 dir=inout}
L 7 130 -100 150 -100 {}
T {bp4} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=bp2 dir=inout}
L 7 130 -80 150 -80 {}
T {bp2} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=bp1 dir=inout}
L 7 130 -60 150 -60 {}
T {bp1} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=bpd dir=inout}
L 7 130 -40 150 -40 {}
T {bpd} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=bn16 dir=inout}
L 7 130 -20 150 -20 {}
T {bn16} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=bn8 dir=inout}
L 7 130 0 150 0 {}
T {bn8} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=bn4 dir=inout}
L 7 130 20 150 20 {}
T {bn4} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=bn2 dir=inout}
L 7 130 40 150 40 {}
T {bn2} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=bn1 dir=inout}
L 7 130 60 150 60 {}
T {bn1} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=bnd dir=inout}
L 7 130 80 150 80 {}
T {bnd} 125 76 0 1 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=vrefp dir=in}
L 4 -150 160 -130 160 {}
T {vrefp} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=vrefn dir=in}
L 4 -150 180 -130 180 {}
T {vrefn} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=vcm dir=in}
L 4 -150 200 -130 200 {}
T {vcm} -125 196 0 0 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=d5 dir=out}
L 4 130 100 150 100 {}
T {d5} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=d4 dir=out}
L 4 130 120 150 120 {}
T {d4} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=d3 dir=out}
L 4 130 140 150 140 {}
T {d3} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=d2 dir=out}
L 4 130 160 150 160 {}
T {d2} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=d1 dir=out}
L 4 130 180 150 180 {}
T {d1} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=d0 dir=out}
L 4 130 200 150 200 {}
T {d0} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=done dir=out}
L 4 130 220 150 220 {}
T {done} 125 216 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=vdd dir=inout}
L 7 130 240 150 240 {}
T {vdd} 125 236 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=vss dir=inout}
L 7 130 260 150 260 {}
T {vss} 125 256 0 1 0.2 0.2 {}
