v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caitrimsar capacitor DAC} 0 -1300 0 0 0.5 0.5 {}
T {16 units of 2 x 2 um, 9.24 fF each (11.2 fF at high C)} 140 258 0 0 0.18 0.18 {}
T {8 units of 2 x 2 um, 9.24 fF each (11.2 fF at high C)} 360 258 0 0 0.18 0.18 {}
T {4 units of 2 x 2 um, 9.24 fF each (11.2 fF at high C)} 580 258 0 0 0.18 0.18 {}
T {2 units of 2 x 2 um, 9.24 fF each (11.2 fF at high C)} 800 258 0 0 0.18 0.18 {}
T {one 2 x 2 um unit, 9.24 fF (11.2 fF at high C)} 1020 258 0 0 0.18 0.18 {}
T {dummy unit, samples then stays at vcm} 1240 258 0 0 0.18 0.18 {}
T {16 units of 2 x 2 um, 9.24 fF each (11.2 fF at high C)} 140 458 0 0 0.18 0.18 {}
T {8 units of 2 x 2 um, 9.24 fF each (11.2 fF at high C)} 360 458 0 0 0.18 0.18 {}
T {4 units of 2 x 2 um, 9.24 fF each (11.2 fF at high C)} 580 458 0 0 0.18 0.18 {}
T {2 units of 2 x 2 um, 9.24 fF each (11.2 fF at high C)} 800 458 0 0 0.18 0.18 {}
T {one 2 x 2 um unit, 9.24 fF (11.2 fF at high C)} 1020 458 0 0 0.18 0.18 {}
T {dummy unit, samples then stays at vcm} 1240 458 0 0 0.18 0.18 {}
T {top-plate route to six comparators and the sampler} 140 658 0 0 0.18 0.18 {}
T {top-plate route to six comparators and the sampler} 360 658 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 580 658 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 800 658 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 1020 658 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 1240 658 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 1460 658 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 140 858 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 360 858 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 580 858 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 800 858 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 1020 858 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 1240 858 0 0 0.18 0.18 {}
T {bottom-plate route, about 0.5 fF a unit plus the switch stub} 1460 858 0 0 0.18 0.18 {}
T {0.6 pF: with the 50 ohm source a 30 ps rail, which settles faster than a larger one} 140 1058 0 0 0.18 0.18 {}
T {0.6 pF: with the 50 ohm source a 30 ps rail, which settles faster than a larger one} 360 1058 0 0 0.18 0.18 {}
T {0.6 pF: with the 50 ohm source a 30 ps rail, which settles faster than a larger one} 580 1058 0 0 0.18 0.18 {}
N 200 150 200 170 {lab=tp}
N 200 230 200 250 {lab=bp16}
N 420 150 420 170 {lab=tp}
N 420 230 420 250 {lab=bp8}
N 640 150 640 170 {lab=tp}
N 640 230 640 250 {lab=bp4}
N 860 150 860 170 {lab=tp}
N 860 230 860 250 {lab=bp2}
N 1080 150 1080 170 {lab=tp}
N 1080 230 1080 250 {lab=bp1}
N 1300 150 1300 170 {lab=tp}
N 1300 230 1300 250 {lab=bpd}
N 200 350 200 370 {lab=tn}
N 200 430 200 450 {lab=bn16}
N 420 350 420 370 {lab=tn}
N 420 430 420 450 {lab=bn8}
N 640 350 640 370 {lab=tn}
N 640 430 640 450 {lab=bn4}
N 860 350 860 370 {lab=tn}
N 860 430 860 450 {lab=bn2}
N 1080 350 1080 370 {lab=tn}
N 1080 430 1080 450 {lab=bn1}
N 1300 350 1300 370 {lab=tn}
N 1300 430 1300 450 {lab=bnd}
N 200 550 200 570 {lab=tp}
N 200 630 200 650 {lab=vss}
N 420 550 420 570 {lab=tn}
N 420 630 420 650 {lab=vss}
N 640 550 640 570 {lab=bp16}
N 640 630 640 650 {lab=vss}
N 860 550 860 570 {lab=bp8}
N 860 630 860 650 {lab=vss}
N 1080 550 1080 570 {lab=bp4}
N 1080 630 1080 650 {lab=vss}
N 1300 550 1300 570 {lab=bp2}
N 1300 630 1300 650 {lab=vss}
N 1520 550 1520 570 {lab=bp1}
N 1520 630 1520 650 {lab=vss}
N 200 750 200 770 {lab=bpd}
N 200 830 200 850 {lab=vss}
N 420 750 420 770 {lab=bn16}
N 420 830 420 850 {lab=vss}
N 640 750 640 770 {lab=bn8}
N 640 830 640 850 {lab=vss}
N 860 750 860 770 {lab=bn4}
N 860 830 860 850 {lab=vss}
N 1080 750 1080 770 {lab=bn2}
N 1080 830 1080 850 {lab=vss}
N 1300 750 1300 770 {lab=bn1}
N 1300 830 1300 850 {lab=vss}
N 1520 750 1520 770 {lab=bnd}
N 1520 830 1520 850 {lab=vss}
N 200 950 200 970 {lab=vrefp}
N 200 1030 200 1050 {lab=vss}
N 420 950 420 970 {lab=vrefn}
N 420 1030 420 1050 {lab=vss}
N 640 950 640 970 {lab=vcm}
N 640 1030 640 1050 {lab=vss}
C {devices/iopin.sym} -200 -1500 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -200 -1480 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -200 -1460 0 0 {name=p3 lab=bp16}
C {devices/iopin.sym} -200 -1440 0 0 {name=p4 lab=bp8}
C {devices/iopin.sym} -200 -1420 0 0 {name=p5 lab=bp4}
C {devices/iopin.sym} -200 -1400 0 0 {name=p6 lab=bp2}
C {devices/iopin.sym} -200 -1380 0 0 {name=p7 lab=bp1}
C {devices/iopin.sym} -200 -1360 0 0 {name=p8 lab=bpd}
C {devices/iopin.sym} -200 -1340 0 0 {name=p9 lab=bn16}
C {devices/iopin.sym} -200 -1320 0 0 {name=p10 lab=bn8}
C {devices/iopin.sym} -200 -1300 0 0 {name=p11 lab=bn4}
C {devices/iopin.sym} -200 -1280 0 0 {name=p12 lab=bn2}
C {devices/iopin.sym} -200 -1260 0 0 {name=p13 lab=bn1}
C {devices/iopin.sym} -200 -1240 0 0 {name=p14 lab=bnd}
C {devices/ipin.sym} -200 -1220 0 0 {name=p15 lab=vrefp}
C {devices/ipin.sym} -200 -1200 0 0 {name=p16 lab=vrefn}
C {devices/ipin.sym} -200 -1180 0 0 {name=p17 lab=vcm}
C {devices/iopin.sym} -200 -1160 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -200 -1140 0 0 {name=p19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=cp16 model=cap_mim_m3_1 W=2 L=2 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 200 150 0 0 {name=l1 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 200 250 0 0 {name=l2 sig_type=std_logic lab=bp16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=cp8 model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l3 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 420 250 0 0 {name=l4 sig_type=std_logic lab=bp8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=cp4 model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 640 150 0 0 {name=l5 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 640 250 0 0 {name=l6 sig_type=std_logic lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 200 0 0 {name=cp2 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 860 150 0 0 {name=l7 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 860 250 0 0 {name=l8 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 200 0 0 {name=cp1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l9 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l10 sig_type=std_logic lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=cpd model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l11 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l12 sig_type=std_logic lab=bpd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=cn16 model=cap_mim_m3_1 W=2 L=2 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 200 350 0 0 {name=l13 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 200 450 0 0 {name=l14 sig_type=std_logic lab=bn16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=cn8 model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l15 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 420 450 0 0 {name=l16 sig_type=std_logic lab=bn8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=cn4 model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 640 350 0 0 {name=l17 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 640 450 0 0 {name=l18 sig_type=std_logic lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 400 0 0 {name=cn2 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 860 350 0 0 {name=l19 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 860 450 0 0 {name=l20 sig_type=std_logic lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 400 0 0 {name=cn1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l21 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l22 sig_type=std_logic lab=bn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=cnd model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l23 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l24 sig_type=std_logic lab=bnd}
C {devices/capa.sym} 200 600 0 0 {name=cwtp
m=1
value=40f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 200 550 0 0 {name=l25 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 200 650 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/capa.sym} 420 600 0 0 {name=cwtn
m=1
value=40f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 420 550 0 0 {name=l27 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 420 650 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 600 0 0 {name=cwbp16
m=1
value=9f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 640 550 0 0 {name=l29 sig_type=std_logic lab=bp16}
C {devices/lab_pin.sym} 640 650 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/capa.sym} 860 600 0 0 {name=cwbp8
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 860 550 0 0 {name=l31 sig_type=std_logic lab=bp8}
C {devices/lab_pin.sym} 860 650 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 600 0 0 {name=cwbp4
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l33 sig_type=std_logic lab=bp4}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 600 0 0 {name=cwbp2
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l35 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 1300 650 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1520 600 0 0 {name=cwbp1
m=1
value=1.5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l37 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=cwbpd
m=1
value=1.5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 200 750 0 0 {name=l39 sig_type=std_logic lab=bpd}
C {devices/lab_pin.sym} 200 850 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 420 800 0 0 {name=cwbn16
m=1
value=9f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 420 750 0 0 {name=l41 sig_type=std_logic lab=bn16}
C {devices/lab_pin.sym} 420 850 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 800 0 0 {name=cwbn8
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 640 750 0 0 {name=l43 sig_type=std_logic lab=bn8}
C {devices/lab_pin.sym} 640 850 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 860 800 0 0 {name=cwbn4
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 860 750 0 0 {name=l45 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 860 850 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 800 0 0 {name=cwbn2
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l47 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 800 0 0 {name=cwbn1
m=1
value=1.5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l49 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1520 800 0 0 {name=cwbnd
m=1
value=1.5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l51 sig_type=std_logic lab=bnd}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=cdecvrefp model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 950 0 0 {name=l53 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 200 1050 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1000 0 0 {name=cdecvrefn model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 950 0 0 {name=l55 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1000 0 0 {name=cdecvcm model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 950 0 0 {name=l57 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 640 1050 0 0 {name=l58 sig_type=std_logic lab=vss}
