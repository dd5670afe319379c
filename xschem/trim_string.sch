v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_string: coarse-trim tap string, 15 taps over 11% of vdd} 0 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=tap1}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=tap2}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=tap3}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=tap4}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=tap5}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=tap6}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=tap7}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=tap8}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=tap9}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=tap10}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=tap11}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=tap12}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=tap13}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=tap14}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=tap15}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rseg1 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 0 -30 0 -50 {lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 0 30 0 50 {lab=tap1}
C {devices/lab_pin.sym} 0 50 0 1 {name=l20 sig_type=std_logic lab=tap1}
N -20 0 -40 0 {lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {equal segment, wide so its head adds little; 25k string total so six wells on tap 12 settle five time constants in 50 ns at ss_cold} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=Rseg2 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 200 -30 200 -50 {lab=tap1}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l22 sig_type=std_logic lab=tap1}
N 200 30 200 50 {lab=tap2}
C {devices/lab_pin.sym} 200 50 0 1 {name=l23 sig_type=std_logic lab=tap2}
N 180 0 160 0 {lab=vss}
C {devices/lab_pin.sym} 160 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=Rseg3 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 400 -30 400 -50 {lab=tap2}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l25 sig_type=std_logic lab=tap2}
N 400 30 400 50 {lab=tap3}
C {devices/lab_pin.sym} 400 50 0 1 {name=l26 sig_type=std_logic lab=tap3}
N 380 0 360 0 {lab=vss}
C {devices/lab_pin.sym} 360 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=Rseg4 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 600 -30 600 -50 {lab=tap3}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l28 sig_type=std_logic lab=tap3}
N 600 30 600 50 {lab=tap4}
C {devices/lab_pin.sym} 600 50 0 1 {name=l29 sig_type=std_logic lab=tap4}
N 580 0 560 0 {lab=vss}
C {devices/lab_pin.sym} 560 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=Rseg5 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 800 -30 800 -50 {lab=tap4}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l31 sig_type=std_logic lab=tap4}
N 800 30 800 50 {lab=tap5}
C {devices/lab_pin.sym} 800 50 0 1 {name=l32 sig_type=std_logic lab=tap5}
N 780 0 760 0 {lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=Rseg6 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 1000 -30 1000 -50 {lab=tap5}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l34 sig_type=std_logic lab=tap5}
N 1000 30 1000 50 {lab=tap6}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l35 sig_type=std_logic lab=tap6}
N 980 0 960 0 {lab=vss}
C {devices/lab_pin.sym} 960 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=Rseg7 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 1200 -30 1200 -50 {lab=tap6}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l37 sig_type=std_logic lab=tap6}
N 1200 30 1200 50 {lab=tap7}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l38 sig_type=std_logic lab=tap7}
N 1180 0 1160 0 {lab=vss}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=Rseg8 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 1400 -30 1400 -50 {lab=tap7}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l40 sig_type=std_logic lab=tap7}
N 1400 30 1400 50 {lab=tap8}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l41 sig_type=std_logic lab=tap8}
N 1380 0 1360 0 {lab=vss}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rseg9 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 0 170 0 150 {lab=tap8}
C {devices/lab_pin.sym} 0 150 0 1 {name=l43 sig_type=std_logic lab=tap8}
N 0 230 0 250 {lab=tap9}
C {devices/lab_pin.sym} 0 250 0 1 {name=l44 sig_type=std_logic lab=tap9}
N -20 200 -40 200 {lab=vss}
C {devices/lab_pin.sym} -40 200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=Rseg10 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 200 170 200 150 {lab=tap9}
C {devices/lab_pin.sym} 200 150 0 1 {name=l46 sig_type=std_logic lab=tap9}
N 200 230 200 250 {lab=tap10}
C {devices/lab_pin.sym} 200 250 0 1 {name=l47 sig_type=std_logic lab=tap10}
N 180 200 160 200 {lab=vss}
C {devices/lab_pin.sym} 160 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=Rseg11 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 400 170 400 150 {lab=tap10}
C {devices/lab_pin.sym} 400 150 0 1 {name=l49 sig_type=std_logic lab=tap10}
N 400 230 400 250 {lab=tap11}
C {devices/lab_pin.sym} 400 250 0 1 {name=l50 sig_type=std_logic lab=tap11}
N 380 200 360 200 {lab=vss}
C {devices/lab_pin.sym} 360 200 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=Rseg12 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 600 170 600 150 {lab=tap11}
C {devices/lab_pin.sym} 600 150 0 1 {name=l52 sig_type=std_logic lab=tap11}
N 600 230 600 250 {lab=tap12}
C {devices/lab_pin.sym} 600 250 0 1 {name=l53 sig_type=std_logic lab=tap12}
N 580 200 560 200 {lab=vss}
C {devices/lab_pin.sym} 560 200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=Rseg13 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 800 170 800 150 {lab=tap12}
C {devices/lab_pin.sym} 800 150 0 1 {name=l55 sig_type=std_logic lab=tap12}
N 800 230 800 250 {lab=tap13}
C {devices/lab_pin.sym} 800 250 0 1 {name=l56 sig_type=std_logic lab=tap13}
N 780 200 760 200 {lab=vss}
C {devices/lab_pin.sym} 760 200 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=Rseg14 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 1000 170 1000 150 {lab=tap13}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l58 sig_type=std_logic lab=tap13}
N 1000 230 1000 250 {lab=tap14}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l59 sig_type=std_logic lab=tap14}
N 980 200 960 200 {lab=vss}
C {devices/lab_pin.sym} 960 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=Rseg15 W=5.73 L=2.04 model=res_high_po spiceprefix=X mult=1}
N 1200 170 1200 150 {lab=tap14}
C {devices/lab_pin.sym} 1200 150 0 1 {name=l61 sig_type=std_logic lab=tap14}
N 1200 230 1200 250 {lab=tap15}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l62 sig_type=std_logic lab=tap15}
N 1180 200 1160 200 {lab=vss}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=Rbottom W=0.69 L=46.4 model=res_high_po spiceprefix=X mult=1}
N 0 470 0 450 {lab=tap15}
C {devices/lab_pin.sym} 0 450 0 1 {name=l64 sig_type=std_logic lab=tap15}
N 0 530 0 550 {lab=bottom}
C {devices/lab_pin.sym} 0 550 0 1 {name=l65 sig_type=std_logic lab=bottom}
N -20 500 -40 500 {lab=vss}
C {devices/lab_pin.sym} -40 500 0 0 {name=l66 sig_type=std_logic lab=vss}
T {bottom leg, puts tap15 at 0.89 vdd with the switch; 11% leaves room for the tail kick above vdd} 50 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=Mpd W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 320 470 320 450 {lab=bottom}
C {devices/lab_pin.sym} 320 450 0 1 {name=l67 sig_type=std_logic lab=bottom}
N 280 500 260 500 {lab=pdb}
C {devices/lab_pin.sym} 260 500 0 0 {name=l68 sig_type=std_logic lab=pdb}
N 320 530 320 550 {lab=vss}
C {devices/lab_pin.sym} 320 550 0 1 {name=l69 sig_type=std_logic lab=vss}
N 320 500 340 500 {lab=vss}
C {devices/lab_pin.sym} 340 500 0 1 {name=l70 sig_type=std_logic lab=vss}
T {string switch, a few hundred ohms against the 22k bottom leg} 350 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=Mpdbp W=0.84 L=0.2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
N 720 530 720 550 {lab=pdb}
C {devices/lab_pin.sym} 720 550 0 1 {name=l71 sig_type=std_logic lab=pdb}
N 680 500 660 500 {lab=pd}
C {devices/lab_pin.sym} 660 500 0 0 {name=l72 sig_type=std_logic lab=pd}
N 720 470 720 450 {lab=vdd}
C {devices/lab_pin.sym} 720 450 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 720 500 740 500 {lab=vdd}
C {devices/lab_pin.sym} 740 500 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {pd inverter, L = 0.2 um pfet because its gate sits at vdd in power-down} 750 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=Mpdbn W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 720 590 720 570 {lab=pdb}
C {devices/lab_pin.sym} 720 570 0 1 {name=l75 sig_type=std_logic lab=pdb}
N 680 620 660 620 {lab=pd}
C {devices/lab_pin.sym} 660 620 0 0 {name=l76 sig_type=std_logic lab=pd}
N 720 650 720 670 {lab=vss}
C {devices/lab_pin.sym} 720 670 0 1 {name=l77 sig_type=std_logic lab=vss}
N 720 620 740 620 {lab=vss}
C {devices/lab_pin.sym} 740 620 0 1 {name=l78 sig_type=std_logic lab=vss}
