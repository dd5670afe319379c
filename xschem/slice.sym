v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -302 0 0 0.2 0.2 {}
P 4 5 130 -290 -130 -290 -130 290 130 290 130 -290 {}
B 5 -152.5 -282.5 -147.5 -277.5 {name=inp dir=in}
L 4 -150 -280 -130 -280 {}
T {inp} -125 -284 0 0 0.2 0.2 {}
B 5 -152.5 -262.5 -147.5 -257.5 {name=inn dir=in}
L 4 -150 -260 -130 -260 {}
T {inn} -125 -264 0 0 0.2 0.2 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=fire dir=in}
L 4 -150 -240 -130 -240 {}
T {fire} -125 -244 0 0 0.2 0.2 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=pd dir=in}
L 4 -150 -220 -130 -220 {}
T {pd} -125 -224 0 0 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=trim0 dir=in}
L 4 -150 -200 -130 -200 {}
T {trim0} -125 -204 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=trim1 dir=in}
L 4 -150 -180 -130 -180 {}
T {trim1} -125 -184 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=trim2 dir=in}
L 4 -150 -160 -130 -160 {}
T {trim2} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=trim3 dir=in}
L 4 -150 -140 -130 -140 {}
T {trim3} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=trim4 dir=in}
L 4 -150 -120 -130 -120 {}
T {trim4} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=trim5 dir=in}
L 4 -150 -100 -130 -100 {}
T {trim5} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=trim6 dir=in}
L 4 -150 -80 -130 -80 {}
T {trim6} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=trim7 dir=in}
L 4 -150 -60 -130 -60 {}
T {trim7} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=trim8 dir=in}
L 4 -150 -40 -130 -40 {}
T {trim8} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=trim9 dir=in}
L 4 -150 -20 -130 -20 {}
T {trim9} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=tap1 dir=in}
L 4 -150 0 -130 0 {}
T {tap1} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=tap2 dir=in}
L 4 -150 20 -130 20 {}
T {tap2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=tap3 dir=in}
L 4 -150 40 -130 40 {}
T {tap3} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=tap4 dir=in}
L 4 -150 60 -130 60 {}
T {tap4} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=tap5 dir=in}
L 4 -150 80 -130 80 {}
T {tap5} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=tap6 dir=in}
L 4 -150 100 -130 100 {}
T {tap6} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=tap7 dir=in}
L 4 -150 120 -130 120 {}
T {tap7} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=tap8 dir=in}
L 4 -150 140 -130 140 {}
T {tap8} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=tap9 dir=in}
L 4 -150 160 -130 160 {}
T {tap9} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=tap10 dir=in}
L 4 -150 180 -130 180 {}
T {tap10} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=tap11 dir=in}
L 4 -150 200 -130 200 {}
T {tap11} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=tap12 dir=in}
L 4 -150 220 -130 220 {}
T {tap12} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=tap13 dir=in}
L 4 -150 240 -130 240 {}
T {tap13} -125 236 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=tap14 dir=in}
L 4 -150 260 -130 260 {}
T {tap14} -125 256 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=tap15 dir=in}
L 4 -150 280 -130 280 {}
T {tap15} -125 276 0 0 0.2 0.2 {}
B 5 147.5 -282.5 152.5 -277.5 {name=outp dir=out}
L 4 130 -280 150 -280 {}
T {outp} 125 -284 0 1 0.2 0.2 {}
B 5 147.5 -262.5 152.5 -257.5 {name=outn dir=out}
L 4 130 -260 150 -260 {}
T {outn} 125 -264 0 1 0.2 0.2 {}
B 5 147.5 -242.5 152.5 -237.5 {name=rdy dir=out}
L 4 130 -240 150 -240 {}
T {rdy} 125 -244 0 1 0.2 0.2 {}
B 5 147.5 -222.5 152.5 -217.5 {name=vdd dir=inout}
L 7 130 -220 150 -220 {}
T {vdd} 125 -224 0 1 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=vss dir=inout}
L 7 130 -200 150 -200 {}
T {vss} 125 -204 0 1 0.2 0.2 {}
