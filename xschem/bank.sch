v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank: six comparator slices, one per bit} 0 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -800 0 0 0 {name=p1 lab=inp1}
C {devices/ipin.sym} -800 30 0 0 {name=p2 lab=inn1}
C {devices/ipin.sym} -800 60 0 0 {name=p3 lab=inp2}
C {devices/ipin.sym} -800 90 0 0 {name=p4 lab=inn2}
C {devices/ipin.sym} -800 120 0 0 {name=p5 lab=inp3}
C {devices/ipin.sym} -800 150 0 0 {name=p6 lab=inn3}
C {devices/ipin.sym} -800 180 0 0 {name=p7 lab=inp4}
C {devices/ipin.sym} -800 210 0 0 {name=p8 lab=inn4}
C {devices/ipin.sym} -800 240 0 0 {name=p9 lab=inp5}
C {devices/ipin.sym} -800 270 0 0 {name=p10 lab=inn5}
C {devices/ipin.sym} -800 300 0 0 {name=p11 lab=inp6}
C {devices/ipin.sym} -800 330 0 0 {name=p12 lab=inn6}
C {devices/ipin.sym} -800 360 0 0 {name=p13 lab=fire1}
C {devices/ipin.sym} -800 390 0 0 {name=p14 lab=fire2}
C {devices/ipin.sym} -800 420 0 0 {name=p15 lab=fire3}
C {devices/ipin.sym} -800 450 0 0 {name=p16 lab=fire4}
C {devices/ipin.sym} -800 480 0 0 {name=p17 lab=fire5}
C {devices/ipin.sym} -800 510 0 0 {name=p18 lab=fire6}
C {devices/ipin.sym} -800 540 0 0 {name=p19 lab=pd}
C {devices/ipin.sym} -800 570 0 0 {name=p20 lab=trim0}
C {devices/ipin.sym} -800 600 0 0 {name=p21 lab=trim1}
C {devices/ipin.sym} -800 630 0 0 {name=p22 lab=trim2}
C {devices/ipin.sym} -800 660 0 0 {name=p23 lab=trim3}
C {devices/ipin.sym} -800 690 0 0 {name=p24 lab=trim4}
C {devices/ipin.sym} -800 720 0 0 {name=p25 lab=trim5}
C {devices/ipin.sym} -800 750 0 0 {name=p26 lab=trim6}
C {devices/ipin.sym} -800 780 0 0 {name=p27 lab=trim7}
C {devices/ipin.sym} -800 810 0 0 {name=p28 lab=trim8}
C {devices/ipin.sym} -800 840 0 0 {name=p29 lab=trim9}
C {devices/ipin.sym} -800 870 0 0 {name=p30 lab=trim10}
C {devices/ipin.sym} -800 900 0 0 {name=p31 lab=trim11}
C {devices/ipin.sym} -800 930 0 0 {name=p32 lab=trim12}
C {devices/ipin.sym} -800 960 0 0 {name=p33 lab=trim13}
C {devices/ipin.sym} -800 990 0 0 {name=p34 lab=trim14}
C {devices/ipin.sym} -800 1020 0 0 {name=p35 lab=trim15}
C {devices/ipin.sym} -800 1050 0 0 {name=p36 lab=trim16}
C {devices/ipin.sym} -800 1080 0 0 {name=p37 lab=trim17}
C {devices/ipin.sym} -800 1110 0 0 {name=p38 lab=trim18}
C {devices/ipin.sym} -800 1140 0 0 {name=p39 lab=trim19}
C {devices/ipin.sym} -800 1170 0 0 {name=p40 lab=trim20}
C {devices/ipin.sym} -800 1200 0 0 {name=p41 lab=trim21}
C {devices/ipin.sym} -800 1230 0 0 {name=p42 lab=trim22}
C {devices/ipin.sym} -800 1260 0 0 {name=p43 lab=trim23}
C {devices/ipin.sym} -800 1290 0 0 {name=p44 lab=trim24}
C {devices/ipin.sym} -800 1320 0 0 {name=p45 lab=trim25}
C {devices/ipin.sym} -800 1350 0 0 {name=p46 lab=trim26}
C {devices/ipin.sym} -800 1380 0 0 {name=p47 lab=trim27}
C {devices/ipin.sym} -800 1410 0 0 {name=p48 lab=trim28}
C {devices/ipin.sym} -800 1440 0 0 {name=p49 lab=trim29}
C {devices/ipin.sym} -800 1470 0 0 {name=p50 lab=trim30}
C {devices/ipin.sym} -800 1500 0 0 {name=p51 lab=trim31}
C {devices/ipin.sym} -800 1530 0 0 {name=p52 lab=trim32}
C {devices/ipin.sym} -800 1560 0 0 {name=p53 lab=trim33}
C {devices/ipin.sym} -800 1590 0 0 {name=p54 lab=trim34}
C {devices/ipin.sym} -800 1620 0 0 {name=p55 lab=trim35}
C {devices/ipin.sym} -800 1650 0 0 {name=p56 lab=trim36}
C {devices/ipin.sym} -800 1680 0 0 {name=p57 lab=trim37}
C {devices/ipin.sym} -800 1710 0 0 {name=p58 lab=trim38}
C {devices/ipin.sym} -800 1740 0 0 {name=p59 lab=trim39}
C {devices/ipin.sym} -800 1770 0 0 {name=p60 lab=trim40}
C {devices/ipin.sym} -800 1800 0 0 {name=p61 lab=trim41}
C {devices/ipin.sym} -800 1830 0 0 {name=p62 lab=trim42}
C {devices/ipin.sym} -800 1860 0 0 {name=p63 lab=trim43}
C {devices/ipin.sym} -800 1890 0 0 {name=p64 lab=trim44}
C {devices/ipin.sym} -800 1920 0 0 {name=p65 lab=trim45}
C {devices/ipin.sym} -800 1950 0 0 {name=p66 lab=trim46}
C {devices/ipin.sym} -800 1980 0 0 {name=p67 lab=trim47}
C {devices/ipin.sym} -800 2010 0 0 {name=p68 lab=trim48}
C {devices/ipin.sym} -800 2040 0 0 {name=p69 lab=trim49}
C {devices/ipin.sym} -800 2070 0 0 {name=p70 lab=trim50}
C {devices/ipin.sym} -800 2100 0 0 {name=p71 lab=trim51}
C {devices/ipin.sym} -800 2130 0 0 {name=p72 lab=trim52}
C {devices/ipin.sym} -800 2160 0 0 {name=p73 lab=trim53}
C {devices/ipin.sym} -800 2190 0 0 {name=p74 lab=trim54}
C {devices/ipin.sym} -800 2220 0 0 {name=p75 lab=trim55}
C {devices/ipin.sym} -800 2250 0 0 {name=p76 lab=trim56}
C {devices/ipin.sym} -800 2280 0 0 {name=p77 lab=trim57}
C {devices/ipin.sym} -800 2310 0 0 {name=p78 lab=trim58}
C {devices/ipin.sym} -800 2340 0 0 {name=p79 lab=trim59}
C {devices/ipin.sym} -800 2370 0 0 {name=p80 lab=tap1}
C {devices/ipin.sym} -800 2400 0 0 {name=p81 lab=tap2}
C {devices/ipin.sym} -800 2430 0 0 {name=p82 lab=tap3}
C {devices/ipin.sym} -800 2460 0 0 {name=p83 lab=tap4}
C {devices/ipin.sym} -800 2490 0 0 {name=p84 lab=tap5}
C {devices/ipin.sym} -800 2520 0 0 {name=p85 lab=tap6}
C {devices/ipin.sym} -800 2550 0 0 {name=p86 lab=tap7}
C {devices/ipin.sym} -800 2580 0 0 {name=p87 lab=tap8}
C {devices/ipin.sym} -800 2610 0 0 {name=p88 lab=tap9}
C {devices/ipin.sym} -800 2640 0 0 {name=p89 lab=tap10}
C {devices/ipin.sym} -800 2670 0 0 {name=p90 lab=tap11}
C {devices/ipin.sym} -800 2700 0 0 {name=p91 lab=tap12}
C {devices/ipin.sym} -800 2730 0 0 {name=p92 lab=tap13}
C {devices/ipin.sym} -800 2760 0 0 {name=p93 lab=tap14}
C {devices/ipin.sym} -800 2790 0 0 {name=p94 lab=tap15}
C {devices/opin.sym} -800 2820 0 0 {name=p95 lab=outp1}
C {devices/opin.sym} -800 2850 0 0 {name=p96 lab=outn1}
C {devices/opin.sym} -800 2880 0 0 {name=p97 lab=rdy1}
C {devices/opin.sym} -800 2910 0 0 {name=p98 lab=outp2}
C {devices/opin.sym} -800 2940 0 0 {name=p99 lab=outn2}
C {devices/opin.sym} -800 2970 0 0 {name=p100 lab=rdy2}
C {devices/opin.sym} -800 3000 0 0 {name=p101 lab=outp3}
C {devices/opin.sym} -800 3030 0 0 {name=p102 lab=outn3}
C {devices/opin.sym} -800 3060 0 0 {name=p103 lab=rdy3}
C {devices/opin.sym} -800 3090 0 0 {name=p104 lab=outp4}
C {devices/opin.sym} -800 3120 0 0 {name=p105 lab=outn4}
C {devices/opin.sym} -800 3150 0 0 {name=p106 lab=rdy4}
C {devices/opin.sym} -800 3180 0 0 {name=p107 lab=outp5}
C {devices/opin.sym} -800 3210 0 0 {name=p108 lab=outn5}
C {devices/opin.sym} -800 3240 0 0 {name=p109 lab=rdy5}
C {devices/opin.sym} -800 3270 0 0 {name=p110 lab=outp6}
C {devices/opin.sym} -800 3300 0 0 {name=p111 lab=outn6}
C {devices/opin.sym} -800 3330 0 0 {name=p112 lab=rdy6}
C {devices/iopin.sym} -800 3360 0 0 {name=p113 lab=vdd}
C {devices/iopin.sym} -800 3390 0 0 {name=p114 lab=vss}
C {slice.sym} 0 0 0 0 {name=x1 }
N -150.0 -280.0 -170.0 -280.0 {lab=inp1}
C {devices/lab_pin.sym} -170.0 -280.0 0 0 {name=l115 sig_type=std_logic lab=inp1}
N -150.0 -260.0 -170.0 -260.0 {lab=inn1}
C {devices/lab_pin.sym} -170.0 -260.0 0 0 {name=l116 sig_type=std_logic lab=inn1}
N -150.0 -240.0 -170.0 -240.0 {lab=fire1}
C {devices/lab_pin.sym} -170.0 -240.0 0 0 {name=l117 sig_type=std_logic lab=fire1}
N -150.0 -220.0 -170.0 -220.0 {lab=pd}
C {devices/lab_pin.sym} -170.0 -220.0 0 0 {name=l118 sig_type=std_logic lab=pd}
N -150.0 -200.0 -170.0 -200.0 {lab=trim0}
C {devices/lab_pin.sym} -170.0 -200.0 0 0 {name=l119 sig_type=std_logic lab=trim0}
N -150.0 -180.0 -170.0 -180.0 {lab=trim1}
C {devices/lab_pin.sym} -170.0 -180.0 0 0 {name=l120 sig_type=std_logic lab=trim1}
N -150.0 -160.0 -170.0 -160.0 {lab=trim2}
C {devices/lab_pin.sym} -170.0 -160.0 0 0 {name=l121 sig_type=std_logic lab=trim2}
N -150.0 -140.0 -170.0 -140.0 {lab=trim3}
C {devices/lab_pin.sym} -170.0 -140.0 0 0 {name=l122 sig_type=std_logic lab=trim3}
N -150.0 -120.0 -170.0 -120.0 {lab=trim4}
C {devices/lab_pin.sym} -170.0 -120.0 0 0 {name=l123 sig_type=std_logic lab=trim4}
N -150.0 -100.0 -170.0 -100.0 {lab=trim5}
C {devices/lab_pin.sym} -170.0 -100.0 0 0 {name=l124 sig_type=std_logic lab=trim5}
N -150.0 -80.0 -170.0 -80.0 {lab=trim6}
C {devices/lab_pin.sym} -170.0 -80.0 0 0 {name=l125 sig_type=std_logic lab=trim6}
N -150.0 -60.0 -170.0 -60.0 {lab=trim7}
C {devices/lab_pin.sym} -170.0 -60.0 0 0 {name=l126 sig_type=std_logic lab=trim7}
N -150.0 -40.0 -170.0 -40.0 {lab=trim8}
C {devices/lab_pin.sym} -170.0 -40.0 0 0 {name=l127 sig_type=std_logic lab=trim8}
N -150.0 -20.0 -170.0 -20.0 {lab=trim9}
C {devices/lab_pin.sym} -170.0 -20.0 0 0 {name=l128 sig_type=std_logic lab=trim9}
N -150.0 0.0 -170.0 0.0 {lab=tap1}
C {devices/lab_pin.sym} -170.0 0.0 0 0 {name=l129 sig_type=std_logic lab=tap1}
N -150.0 20.0 -170.0 20.0 {lab=tap2}
C {devices/lab_pin.sym} -170.0 20.0 0 0 {name=l130 sig_type=std_logic lab=tap2}
N -150.0 40.0 -170.0 40.0 {lab=tap3}
C {devices/lab_pin.sym} -170.0 40.0 0 0 {name=l131 sig_type=std_logic lab=tap3}
N -150.0 60.0 -170.0 60.0 {lab=tap4}
C {devices/lab_pin.sym} -170.0 60.0 0 0 {name=l132 sig_type=std_logic lab=tap4}
N -150.0 80.0 -170.0 80.0 {lab=tap5}
C {devices/lab_pin.sym} -170.0 80.0 0 0 {name=l133 sig_type=std_logic lab=tap5}
N -150.0 100.0 -170.0 100.0 {lab=tap6}
C {devices/lab_pin.sym} -170.0 100.0 0 0 {name=l134 sig_type=std_logic lab=tap6}
N -150.0 120.0 -170.0 120.0 {lab=tap7}
C {devices/lab_pin.sym} -170.0 120.0 0 0 {name=l135 sig_type=std_logic lab=tap7}
N -150.0 140.0 -170.0 140.0 {lab=tap8}
C {devices/lab_pin.sym} -170.0 140.0 0 0 {name=l136 sig_type=std_logic lab=tap8}
N -150.0 160.0 -170.0 160.0 {lab=tap9}
C {devices/lab_pin.sym} -170.0 160.0 0 0 {name=l137 sig_type=std_logic lab=tap9}
N -150.0 180.0 -170.0 180.0 {lab=tap10}
C {devices/lab_pin.sym} -170.0 180.0 0 0 {name=l138 sig_type=std_logic lab=tap10}
N -150.0 200.0 -170.0 200.0 {lab=tap11}
C {devices/lab_pin.sym} -170.0 200.0 0 0 {name=l139 sig_type=std_logic lab=tap11}
N -150.0 220.0 -170.0 220.0 {lab=tap12}
C {devices/lab_pin.sym} -170.0 220.0 0 0 {name=l140 sig_type=std_logic lab=tap12}
N -150.0 240.0 -170.0 240.0 {lab=tap13}
C {devices/lab_pin.sym} -170.0 240.0 0 0 {name=l141 sig_type=std_logic lab=tap13}
N -150.0 260.0 -170.0 260.0 {lab=tap14}
C {devices/lab_pin.sym} -170.0 260.0 0 0 {name=l142 sig_type=std_logic lab=tap14}
N -150.0 280.0 -170.0 280.0 {lab=tap15}
C {devices/lab_pin.sym} -170.0 280.0 0 0 {name=l143 sig_type=std_logic lab=tap15}
N 150.0 -280.0 170.0 -280.0 {lab=outp1}
C {devices/lab_pin.sym} 170.0 -280.0 0 1 {name=l144 sig_type=std_logic lab=outp1}
N 150.0 -260.0 170.0 -260.0 {lab=outn1}
C {devices/lab_pin.sym} 170.0 -260.0 0 1 {name=l145 sig_type=std_logic lab=outn1}
N 150.0 -240.0 170.0 -240.0 {lab=rdy1}
C {devices/lab_pin.sym} 170.0 -240.0 0 1 {name=l146 sig_type=std_logic lab=rdy1}
N 150.0 -220.0 170.0 -220.0 {lab=vdd}
C {devices/lab_pin.sym} 170.0 -220.0 0 1 {name=l147 sig_type=std_logic lab=vdd}
N 150.0 -200.0 170.0 -200.0 {lab=vss}
C {devices/lab_pin.sym} 170.0 -200.0 0 1 {name=l148 sig_type=std_logic lab=vss}
C {slice.sym} 600 0 0 0 {name=x2 }
N 450.0 -280.0 430.0 -280.0 {lab=inp2}
C {devices/lab_pin.sym} 430.0 -280.0 0 0 {name=l149 sig_type=std_logic lab=inp2}
N 450.0 -260.0 430.0 -260.0 {lab=inn2}
C {devices/lab_pin.sym} 430.0 -260.0 0 0 {name=l150 sig_type=std_logic lab=inn2}
N 450.0 -240.0 430.0 -240.0 {lab=fire2}
C {devices/lab_pin.sym} 430.0 -240.0 0 0 {name=l151 sig_type=std_logic lab=fire2}
N 450.0 -220.0 430.0 -220.0 {lab=pd}
C {devices/lab_pin.sym} 430.0 -220.0 0 0 {name=l152 sig_type=std_logic lab=pd}
N 450.0 -200.0 430.0 -200.0 {lab=trim10}
C {devices/lab_pin.sym} 430.0 -200.0 0 0 {name=l153 sig_type=std_logic lab=trim10}
N 450.0 -180.0 430.0 -180.0 {lab=trim11}
C {devices/lab_pin.sym} 430.0 -180.0 0 0 {name=l154 sig_type=std_logic lab=trim11}
N 450.0 -160.0 430.0 -160.0 {lab=trim12}
C {devices/lab_pin.sym} 430.0 -160.0 0 0 {name=l155 sig_type=std_logic lab=trim12}
N 450.0 -140.0 430.0 -140.0 {lab=trim13}
C {devices/lab_pin.sym} 430.0 -140.0 0 0 {name=l156 sig_type=std_logic lab=trim13}
N 450.0 -120.0 430.0 -120.0 {lab=trim14}
C {devices/lab_pin.sym} 430.0 -120.0 0 0 {name=l157 sig_type=std_logic lab=trim14}
N 450.0 -100.0 430.0 -100.0 {lab=trim15}
C {devices/lab_pin.sym} 430.0 -100.0 0 0 {name=l158 sig_type=std_logic lab=trim15}
N 450.0 -80.0 430.0 -80.0 {lab=trim16}
C {devices/lab_pin.sym} 430.0 -80.0 0 0 {name=l159 sig_type=std_logic lab=trim16}
N 450.0 -60.0 430.0 -60.0 {lab=trim17}
C {devices/lab_pin.sym} 430.0 -60.0 0 0 {name=l160 sig_type=std_logic lab=trim17}
N 450.0 -40.0 430.0 -40.0 {lab=trim18}
C {devices/lab_pin.sym} 430.0 -40.0 0 0 {name=l161 sig_type=std_logic lab=trim18}
N 450.0 -20.0 430.0 -20.0 {lab=trim19}
C {devices/lab_pin.sym} 430.0 -20.0 0 0 {name=l162 sig_type=std_logic lab=trim19}
N 450.0 0.0 430.0 0.0 {lab=tap1}
C {devices/lab_pin.sym} 430.0 0.0 0 0 {name=l163 sig_type=std_logic lab=tap1}
N 450.0 20.0 430.0 20.0 {lab=tap2}
C {devices/lab_pin.sym} 430.0 20.0 0 0 {name=l164 sig_type=std_logic lab=tap2}
N 450.0 40.0 430.0 40.0 {lab=tap3}
C {devices/lab_pin.sym} 430.0 40.0 0 0 {name=l165 sig_type=std_logic lab=tap3}
N 450.0 60.0 430.0 60.0 {lab=tap4}
C {devices/lab_pin.sym} 430.0 60.0 0 0 {name=l166 sig_type=std_logic lab=tap4}
N 450.0 80.0 430.0 80.0 {lab=tap5}
C {devices/lab_pin.sym} 430.0 80.0 0 0 {name=l167 sig_type=std_logic lab=tap5}
N 450.0 100.0 430.0 100.0 {lab=tap6}
C {devices/lab_pin.sym} 430.0 100.0 0 0 {name=l168 sig_type=std_logic lab=tap6}
N 450.0 120.0 430.0 120.0 {lab=tap7}
C {devices/lab_pin.sym} 430.0 120.0 0 0 {name=l169 sig_type=std_logic lab=tap7}
N 450.0 140.0 430.0 140.0 {lab=tap8}
C {devices/lab_pin.sym} 430.0 140.0 0 0 {name=l170 sig_type=std_logic lab=tap8}
N 450.0 160.0 430.0 160.0 {lab=tap9}
C {devices/lab_pin.sym} 430.0 160.0 0 0 {name=l171 sig_type=std_logic lab=tap9}
N 450.0 180.0 430.0 180.0 {lab=tap10}
C {devices/lab_pin.sym} 430.0 180.0 0 0 {name=l172 sig_type=std_logic lab=tap10}
N 450.0 200.0 430.0 200.0 {lab=tap11}
C {devices/lab_pin.sym} 430.0 200.0 0 0 {name=l173 sig_type=std_logic lab=tap11}
N 450.0 220.0 430.0 220.0 {lab=tap12}
C {devices/lab_pin.sym} 430.0 220.0 0 0 {name=l174 sig_type=std_logic lab=tap12}
N 450.0 240.0 430.0 240.0 {lab=tap13}
C {devices/lab_pin.sym} 430.0 240.0 0 0 {name=l175 sig_type=std_logic lab=tap13}
N 450.0 260.0 430.0 260.0 {lab=tap14}
C {devices/lab_pin.sym} 430.0 260.0 0 0 {name=l176 sig_type=std_logic lab=tap14}
N 450.0 280.0 430.0 280.0 {lab=tap15}
C {devices/lab_pin.sym} 430.0 280.0 0 0 {name=l177 sig_type=std_logic lab=tap15}
N 750.0 -280.0 770.0 -280.0 {lab=outp2}
C {devices/lab_pin.sym} 770.0 -280.0 0 1 {name=l178 sig_type=std_logic lab=outp2}
N 750.0 -260.0 770.0 -260.0 {lab=outn2}
C {devices/lab_pin.sym} 770.0 -260.0 0 1 {name=l179 sig_type=std_logic lab=outn2}
N 750.0 -240.0 770.0 -240.0 {lab=rdy2}
C {devices/lab_pin.sym} 770.0 -240.0 0 1 {name=l180 sig_type=std_logic lab=rdy2}
N 750.0 -220.0 770.0 -220.0 {lab=vdd}
C {devices/lab_pin.sym} 770.0 -220.0 0 1 {name=l181 sig_type=std_logic lab=vdd}
N 750.0 -200.0 770.0 -200.0 {lab=vss}
C {devices/lab_pin.sym} 770.0 -200.0 0 1 {name=l182 sig_type=std_logic lab=vss}
C {slice.sym} 1200 0 0 0 {name=x3 }
N 1050.0 -280.0 1030.0 -280.0 {lab=inp3}
C {devices/lab_pin.sym} 1030.0 -280.0 0 0 {name=l183 sig_type=std_logic lab=inp3}
N 1050.0 -260.0 1030.0 -260.0 {lab=inn3}
C {devices/lab_pin.sym} 1030.0 -260.0 0 0 {name=l184 sig_type=std_logic lab=inn3}
N 1050.0 -240.0 1030.0 -240.0 {lab=fire3}
C {devices/lab_pin.sym} 1030.0 -240.0 0 0 {name=l185 sig_type=std_logic lab=fire3}
N 1050.0 -220.0 1030.0 -220.0 {lab=pd}
C {devices/lab_pin.sym} 1030.0 -220.0 0 0 {name=l186 sig_type=std_logic lab=pd}
N 1050.0 -200.0 1030.0 -200.0 {lab=trim20}
C {devices/lab_pin.sym} 1030.0 -200.0 0 0 {name=l187 sig_type=std_logic lab=trim20}
N 1050.0 -180.0 1030.0 -180.0 {lab=trim21}
C {devices/lab_pin.sym} 1030.0 -180.0 0 0 {name=l188 sig_type=std_logic lab=trim21}
N 1050.0 -160.0 1030.0 -160.0 {lab=trim22}
C {devices/lab_pin.sym} 1030.0 -160.0 0 0 {name=l189 sig_type=std_logic lab=trim22}
N 1050.0 -140.0 1030.0 -140.0 {lab=trim23}
C {devices/lab_pin.sym} 1030.0 -140.0 0 0 {name=l190 sig_type=std_logic lab=trim23}
N 1050.0 -120.0 1030.0 -120.0 {lab=trim24}
C {devices/lab_pin.sym} 1030.0 -120.0 0 0 {name=l191 sig_type=std_logic lab=trim24}
N 1050.0 -100.0 1030.0 -100.0 {lab=trim25}
C {devices/lab_pin.sym} 1030.0 -100.0 0 0 {name=l192 sig_type=std_logic lab=trim25}
N 1050.0 -80.0 1030.0 -80.0 {lab=trim26}
C {devices/lab_pin.sym} 1030.0 -80.0 0 0 {name=l193 sig_type=std_logic lab=trim26}
N 1050.0 -60.0 1030.0 -60.0 {lab=trim27}
C {devices/lab_pin.sym} 1030.0 -60.0 0 0 {name=l194 sig_type=std_logic lab=trim27}
N 1050.0 -40.0 1030.0 -40.0 {lab=trim28}
C {devices/lab_pin.sym} 1030.0 -40.0 0 0 {name=l195 sig_type=std_logic lab=trim28}
N 1050.0 -20.0 1030.0 -20.0 {lab=trim29}
C {devices/lab_pin.sym} 1030.0 -20.0 0 0 {name=l196 sig_type=std_logic lab=trim29}
N 1050.0 0.0 1030.0 0.0 {lab=tap1}
C {devices/lab_pin.sym} 1030.0 0.0 0 0 {name=l197 sig_type=std_logic lab=tap1}
N 1050.0 20.0 1030.0 20.0 {lab=tap2}
C {devices/lab_pin.sym} 1030.0 20.0 0 0 {name=l198 sig_type=std_logic lab=tap2}
N 1050.0 40.0 1030.0 40.0 {lab=tap3}
C {devices/lab_pin.sym} 1030.0 40.0 0 0 {name=l199 sig_type=std_logic lab=tap3}
N 1050.0 60.0 1030.0 60.0 {lab=tap4}
C {devices/lab_pin.sym} 1030.0 60.0 0 0 {name=l200 sig_type=std_logic lab=tap4}
N 1050.0 80.0 1030.0 80.0 {lab=tap5}
C {devices/lab_pin.sym} 1030.0 80.0 0 0 {name=l201 sig_type=std_logic lab=tap5}
N 1050.0 100.0 1030.0 100.0 {lab=tap6}
C {devices/lab_pin.sym} 1030.0 100.0 0 0 {name=l202 sig_type=std_logic lab=tap6}
N 1050.0 120.0 1030.0 120.0 {lab=tap7}
C {devices/lab_pin.sym} 1030.0 120.0 0 0 {name=l203 sig_type=std_logic lab=tap7}
N 1050.0 140.0 1030.0 140.0 {lab=tap8}
C {devices/lab_pin.sym} 1030.0 140.0 0 0 {name=l204 sig_type=std_logic lab=tap8}
N 1050.0 160.0 1030.0 160.0 {lab=tap9}
C {devices/lab_pin.sym} 1030.0 160.0 0 0 {name=l205 sig_type=std_logic lab=tap9}
N 1050.0 180.0 1030.0 180.0 {lab=tap10}
C {devices/lab_pin.sym} 1030.0 180.0 0 0 {name=l206 sig_type=std_logic lab=tap10}
N 1050.0 200.0 1030.0 200.0 {lab=tap11}
C {devices/lab_pin.sym} 1030.0 200.0 0 0 {name=l207 sig_type=std_logic lab=tap11}
N 1050.0 220.0 1030.0 220.0 {lab=tap12}
C {devices/lab_pin.sym} 1030.0 220.0 0 0 {name=l208 sig_type=std_logic lab=tap12}
N 1050.0 240.0 1030.0 240.0 {lab=tap13}
C {devices/lab_pin.sym} 1030.0 240.0 0 0 {name=l209 sig_type=std_logic lab=tap13}
N 1050.0 260.0 1030.0 260.0 {lab=tap14}
C {devices/lab_pin.sym} 1030.0 260.0 0 0 {name=l210 sig_type=std_logic lab=tap14}
N 1050.0 280.0 1030.0 280.0 {lab=tap15}
C {devices/lab_pin.sym} 1030.0 280.0 0 0 {name=l211 sig_type=std_logic lab=tap15}
N 1350.0 -280.0 1370.0 -280.0 {lab=outp3}
C {devices/lab_pin.sym} 1370.0 -280.0 0 1 {name=l212 sig_type=std_logic lab=outp3}
N 1350.0 -260.0 1370.0 -260.0 {lab=outn3}
C {devices/lab_pin.sym} 1370.0 -260.0 0 1 {name=l213 sig_type=std_logic lab=outn3}
N 1350.0 -240.0 1370.0 -240.0 {lab=rdy3}
C {devices/lab_pin.sym} 1370.0 -240.0 0 1 {name=l214 sig_type=std_logic lab=rdy3}
N 1350.0 -220.0 1370.0 -220.0 {lab=vdd}
C {devices/lab_pin.sym} 1370.0 -220.0 0 1 {name=l215 sig_type=std_logic lab=vdd}
N 1350.0 -200.0 1370.0 -200.0 {lab=vss}
C {devices/lab_pin.sym} 1370.0 -200.0 0 1 {name=l216 sig_type=std_logic lab=vss}
C {slice.sym} 1800 0 0 0 {name=x4 }
N 1650.0 -280.0 1630.0 -280.0 {lab=inp4}
C {devices/lab_pin.sym} 1630.0 -280.0 0 0 {name=l217 sig_type=std_logic lab=inp4}
N 1650.0 -260.0 1630.0 -260.0 {lab=inn4}
C {devices/lab_pin.sym} 1630.0 -260.0 0 0 {name=l218 sig_type=std_logic lab=inn4}
N 1650.0 -240.0 1630.0 -240.0 {lab=fire4}
C {devices/lab_pin.sym} 1630.0 -240.0 0 0 {name=l219 sig_type=std_logic lab=fire4}
N 1650.0 -220.0 1630.0 -220.0 {lab=pd}
C {devices/lab_pin.sym} 1630.0 -220.0 0 0 {name=l220 sig_type=std_logic lab=pd}
N 1650.0 -200.0 1630.0 -200.0 {lab=trim30}
C {devices/lab_pin.sym} 1630.0 -200.0 0 0 {name=l221 sig_type=std_logic lab=trim30}
N 1650.0 -180.0 1630.0 -180.0 {lab=trim31}
C {devices/lab_pin.sym} 1630.0 -180.0 0 0 {name=l222 sig_type=std_logic lab=trim31}
N 1650.0 -160.0 1630.0 -160.0 {lab=trim32}
C {devices/lab_pin.sym} 1630.0 -160.0 0 0 {name=l223 sig_type=std_logic lab=trim32}
N 1650.0 -140.0 1630.0 -140.0 {lab=trim33}
C {devices/lab_pin.sym} 1630.0 -140.0 0 0 {name=l224 sig_type=std_logic lab=trim33}
N 1650.0 -120.0 1630.0 -120.0 {lab=trim34}
C {devices/lab_pin.sym} 1630.0 -120.0 0 0 {name=l225 sig_type=std_logic lab=trim34}
N 1650.0 -100.0 1630.0 -100.0 {lab=trim35}
C {devices/lab_pin.sym} 1630.0 -100.0 0 0 {name=l226 sig_type=std_logic lab=trim35}
N 1650.0 -80.0 1630.0 -80.0 {lab=trim36}
C {devices/lab_pin.sym} 1630.0 -80.0 0 0 {name=l227 sig_type=std_logic lab=trim36}
N 1650.0 -60.0 1630.0 -60.0 {lab=trim37}
C {devices/lab_pin.sym} 1630.0 -60.0 0 0 {name=l228 sig_type=std_logic lab=trim37}
N 1650.0 -40.0 1630.0 -40.0 {lab=trim38}
C {devices/lab_pin.sym} 1630.0 -40.0 0 0 {name=l229 sig_type=std_logic lab=trim38}
N 1650.0 -20.0 1630.0 -20.0 {lab=trim39}
C {devices/lab_pin.sym} 1630.0 -20.0 0 0 {name=l230 sig_type=std_logic lab=trim39}
N 1650.0 0.0 1630.0 0.0 {lab=tap1}
C {devices/lab_pin.sym} 1630.0 0.0 0 0 {name=l231 sig_type=std_logic lab=tap1}
N 1650.0 20.0 1630.0 20.0 {lab=tap2}
C {devices/lab_pin.sym} 1630.0 20.0 0 0 {name=l232 sig_type=std_logic lab=tap2}
N 1650.0 40.0 1630.0 40.0 {lab=tap3}
C {devices/lab_pin.sym} 1630.0 40.0 0 0 {name=l233 sig_type=std_logic lab=tap3}
N 1650.0 60.0 1630.0 60.0 {lab=tap4}
C {devices/lab_pin.sym} 1630.0 60.0 0 0 {name=l234 sig_type=std_logic lab=tap4}
N 1650.0 80.0 1630.0 80.0 {lab=tap5}
C {devices/lab_pin.sym} 1630.0 80.0 0 0 {name=l235 sig_type=std_logic lab=tap5}
N 1650.0 100.0 1630.0 100.0 {lab=tap6}
C {devices/lab_pin.sym} 1630.0 100.0 0 0 {name=l236 sig_type=std_logic lab=tap6}
N 1650.0 120.0 1630.0 120.0 {lab=tap7}
C {devices/lab_pin.sym} 1630.0 120.0 0 0 {name=l237 sig_type=std_logic lab=tap7}
N 1650.0 140.0 1630.0 140.0 {lab=tap8}
C {devices/lab_pin.sym} 1630.0 140.0 0 0 {name=l238 sig_type=std_logic lab=tap8}
N 1650.0 160.0 1630.0 160.0 {lab=tap9}
C {devices/lab_pin.sym} 1630.0 160.0 0 0 {name=l239 sig_type=std_logic lab=tap9}
N 1650.0 180.0 1630.0 180.0 {lab=tap10}
C {devices/lab_pin.sym} 1630.0 180.0 0 0 {name=l240 sig_type=std_logic lab=tap10}
N 1650.0 200.0 1630.0 200.0 {lab=tap11}
C {devices/lab_pin.sym} 1630.0 200.0 0 0 {name=l241 sig_type=std_logic lab=tap11}
N 1650.0 220.0 1630.0 220.0 {lab=tap12}
C {devices/lab_pin.sym} 1630.0 220.0 0 0 {name=l242 sig_type=std_logic lab=tap12}
N 1650.0 240.0 1630.0 240.0 {lab=tap13}
C {devices/lab_pin.sym} 1630.0 240.0 0 0 {name=l243 sig_type=std_logic lab=tap13}
N 1650.0 260.0 1630.0 260.0 {lab=tap14}
C {devices/lab_pin.sym} 1630.0 260.0 0 0 {name=l244 sig_type=std_logic lab=tap14}
N 1650.0 280.0 1630.0 280.0 {lab=tap15}
C {devices/lab_pin.sym} 1630.0 280.0 0 0 {name=l245 sig_type=std_logic lab=tap15}
N 1950.0 -280.0 1970.0 -280.0 {lab=outp4}
C {devices/lab_pin.sym} 1970.0 -280.0 0 1 {name=l246 sig_type=std_logic lab=outp4}
N 1950.0 -260.0 1970.0 -260.0 {lab=outn4}
C {devices/lab_pin.sym} 1970.0 -260.0 0 1 {name=l247 sig_type=std_logic lab=outn4}
N 1950.0 -240.0 1970.0 -240.0 {lab=rdy4}
C {devices/lab_pin.sym} 1970.0 -240.0 0 1 {name=l248 sig_type=std_logic lab=rdy4}
N 1950.0 -220.0 1970.0 -220.0 {lab=vdd}
C {devices/lab_pin.sym} 1970.0 -220.0 0 1 {name=l249 sig_type=std_logic lab=vdd}
N 1950.0 -200.0 1970.0 -200.0 {lab=vss}
C {devices/lab_pin.sym} 1970.0 -200.0 0 1 {name=l250 sig_type=std_logic lab=vss}
C {slice.sym} 2400 0 0 0 {name=x5 }
N 2250.0 -280.0 2230.0 -280.0 {lab=inp5}
C {devices/lab_pin.sym} 2230.0 -280.0 0 0 {name=l251 sig_type=std_logic lab=inp5}
N 2250.0 -260.0 2230.0 -260.0 {lab=inn5}
C {devices/lab_pin.sym} 2230.0 -260.0 0 0 {name=l252 sig_type=std_logic lab=inn5}
N 2250.0 -240.0 2230.0 -240.0 {lab=fire5}
C {devices/lab_pin.sym} 2230.0 -240.0 0 0 {name=l253 sig_type=std_logic lab=fire5}
N 2250.0 -220.0 2230.0 -220.0 {lab=pd}
C {devices/lab_pin.sym} 2230.0 -220.0 0 0 {name=l254 sig_type=std_logic lab=pd}
N 2250.0 -200.0 2230.0 -200.0 {lab=trim40}
C {devices/lab_pin.sym} 2230.0 -200.0 0 0 {name=l255 sig_type=std_logic lab=trim40}
N 2250.0 -180.0 2230.0 -180.0 {lab=trim41}
C {devices/lab_pin.sym} 2230.0 -180.0 0 0 {name=l256 sig_type=std_logic lab=trim41}
N 2250.0 -160.0 2230.0 -160.0 {lab=trim42}
C {devices/lab_pin.sym} 2230.0 -160.0 0 0 {name=l257 sig_type=std_logic lab=trim42}
N 2250.0 -140.0 2230.0 -140.0 {lab=trim43}
C {devices/lab_pin.sym} 2230.0 -140.0 0 0 {name=l258 sig_type=std_logic lab=trim43}
N 2250.0 -120.0 2230.0 -120.0 {lab=trim44}
C {devices/lab_pin.sym} 2230.0 -120.0 0 0 {name=l259 sig_type=std_logic lab=trim44}
N 2250.0 -100.0 2230.0 -100.0 {lab=trim45}
C {devices/lab_pin.sym} 2230.0 -100.0 0 0 {name=l260 sig_type=std_logic lab=trim45}
N 2250.0 -80.0 2230.0 -80.0 {lab=trim46}
C {devices/lab_pin.sym} 2230.0 -80.0 0 0 {name=l261 sig_type=std_logic lab=trim46}
N 2250.0 -60.0 2230.0 -60.0 {lab=trim47}
C {devices/lab_pin.sym} 2230.0 -60.0 0 0 {name=l262 sig_type=std_logic lab=trim47}
N 2250.0 -40.0 2230.0 -40.0 {lab=trim48}
C {devices/lab_pin.sym} 2230.0 -40.0 0 0 {name=l263 sig_type=std_logic lab=trim48}
N 2250.0 -20.0 2230.0 -20.0 {lab=trim49}
C {devices/lab_pin.sym} 2230.0 -20.0 0 0 {name=l264 sig_type=std_logic lab=trim49}
N 2250.0 0.0 2230.0 0.0 {lab=tap1}
C {devices/lab_pin.sym} 2230.0 0.0 0 0 {name=l265 sig_type=std_logic lab=tap1}
N 2250.0 20.0 2230.0 20.0 {lab=tap2}
C {devices/lab_pin.sym} 2230.0 20.0 0 0 {name=l266 sig_type=std_logic lab=tap2}
N 2250.0 40.0 2230.0 40.0 {lab=tap3}
C {devices/lab_pin.sym} 2230.0 40.0 0 0 {name=l267 sig_type=std_logic lab=tap3}
N 2250.0 60.0 2230.0 60.0 {lab=tap4}
C {devices/lab_pin.sym} 2230.0 60.0 0 0 {name=l268 sig_type=std_logic lab=tap4}
N 2250.0 80.0 2230.0 80.0 {lab=tap5}
C {devices/lab_pin.sym} 2230.0 80.0 0 0 {name=l269 sig_type=std_logic lab=tap5}
N 2250.0 100.0 2230.0 100.0 {lab=tap6}
C {devices/lab_pin.sym} 2230.0 100.0 0 0 {name=l270 sig_type=std_logic lab=tap6}
N 2250.0 120.0 2230.0 120.0 {lab=tap7}
C {devices/lab_pin.sym} 2230.0 120.0 0 0 {name=l271 sig_type=std_logic lab=tap7}
N 2250.0 140.0 2230.0 140.0 {lab=tap8}
C {devices/lab_pin.sym} 2230.0 140.0 0 0 {name=l272 sig_type=std_logic lab=tap8}
N 2250.0 160.0 2230.0 160.0 {lab=tap9}
C {devices/lab_pin.sym} 2230.0 160.0 0 0 {name=l273 sig_type=std_logic lab=tap9}
N 2250.0 180.0 2230.0 180.0 {lab=tap10}
C {devices/lab_pin.sym} 2230.0 180.0 0 0 {name=l274 sig_type=std_logic lab=tap10}
N 2250.0 200.0 2230.0 200.0 {lab=tap11}
C {devices/lab_pin.sym} 2230.0 200.0 0 0 {name=l275 sig_type=std_logic lab=tap11}
N 2250.0 220.0 2230.0 220.0 {lab=tap12}
C {devices/lab_pin.sym} 2230.0 220.0 0 0 {name=l276 sig_type=std_logic lab=tap12}
N 2250.0 240.0 2230.0 240.0 {lab=tap13}
C {devices/lab_pin.sym} 2230.0 240.0 0 0 {name=l277 sig_type=std_logic lab=tap13}
N 2250.0 260.0 2230.0 260.0 {lab=tap14}
C {devices/lab_pin.sym} 2230.0 260.0 0 0 {name=l278 sig_type=std_logic lab=tap14}
N 2250.0 280.0 2230.0 280.0 {lab=tap15}
C {devices/lab_pin.sym} 2230.0 280.0 0 0 {name=l279 sig_type=std_logic lab=tap15}
N 2550.0 -280.0 2570.0 -280.0 {lab=outp5}
C {devices/lab_pin.sym} 2570.0 -280.0 0 1 {name=l280 sig_type=std_logic lab=outp5}
N 2550.0 -260.0 2570.0 -260.0 {lab=outn5}
C {devices/lab_pin.sym} 2570.0 -260.0 0 1 {name=l281 sig_type=std_logic lab=outn5}
N 2550.0 -240.0 2570.0 -240.0 {lab=rdy5}
C {devices/lab_pin.sym} 2570.0 -240.0 0 1 {name=l282 sig_type=std_logic lab=rdy5}
N 2550.0 -220.0 2570.0 -220.0 {lab=vdd}
C {devices/lab_pin.sym} 2570.0 -220.0 0 1 {name=l283 sig_type=std_logic lab=vdd}
N 2550.0 -200.0 2570.0 -200.0 {lab=vss}
C {devices/lab_pin.sym} 2570.0 -200.0 0 1 {name=l284 sig_type=std_logic lab=vss}
C {slice.sym} 3000 0 0 0 {name=x6 }
N 2850.0 -280.0 2830.0 -280.0 {lab=inp6}
C {devices/lab_pin.sym} 2830.0 -280.0 0 0 {name=l285 sig_type=std_logic lab=inp6}
N 2850.0 -260.0 2830.0 -260.0 {lab=inn6}
C {devices/lab_pin.sym} 2830.0 -260.0 0 0 {name=l286 sig_type=std_logic lab=inn6}
N 2850.0 -240.0 2830.0 -240.0 {lab=fire6}
C {devices/lab_pin.sym} 2830.0 -240.0 0 0 {name=l287 sig_type=std_logic lab=fire6}
N 2850.0 -220.0 2830.0 -220.0 {lab=pd}
C {devices/lab_pin.sym} 2830.0 -220.0 0 0 {name=l288 sig_type=std_logic lab=pd}
N 2850.0 -200.0 2830.0 -200.0 {lab=trim50}
C {devices/lab_pin.sym} 2830.0 -200.0 0 0 {name=l289 sig_type=std_logic lab=trim50}
N 2850.0 -180.0 2830.0 -180.0 {lab=trim51}
C {devices/lab_pin.sym} 2830.0 -180.0 0 0 {name=l290 sig_type=std_logic lab=trim51}
N 2850.0 -160.0 2830.0 -160.0 {lab=trim52}
C {devices/lab_pin.sym} 2830.0 -160.0 0 0 {name=l291 sig_type=std_logic lab=trim52}
N 2850.0 -140.0 2830.0 -140.0 {lab=trim53}
C {devices/lab_pin.sym} 2830.0 -140.0 0 0 {name=l292 sig_type=std_logic lab=trim53}
N 2850.0 -120.0 2830.0 -120.0 {lab=trim54}
C {devices/lab_pin.sym} 2830.0 -120.0 0 0 {name=l293 sig_type=std_logic lab=trim54}
N 2850.0 -100.0 2830.0 -100.0 {lab=trim55}
C {devices/lab_pin.sym} 2830.0 -100.0 0 0 {name=l294 sig_type=std_logic lab=trim55}
N 2850.0 -80.0 2830.0 -80.0 {lab=trim56}
C {devices/lab_pin.sym} 2830.0 -80.0 0 0 {name=l295 sig_type=std_logic lab=trim56}
N 2850.0 -60.0 2830.0 -60.0 {lab=trim57}
C {devices/lab_pin.sym} 2830.0 -60.0 0 0 {name=l296 sig_type=std_logic lab=trim57}
N 2850.0 -40.0 2830.0 -40.0 {lab=trim58}
C {devices/lab_pin.sym} 2830.0 -40.0 0 0 {name=l297 sig_type=std_logic lab=trim58}
N 2850.0 -20.0 2830.0 -20.0 {lab=trim59}
C {devices/lab_pin.sym} 2830.0 -20.0 0 0 {name=l298 sig_type=std_logic lab=trim59}
N 2850.0 0.0 2830.0 0.0 {lab=tap1}
C {devices/lab_pin.sym} 2830.0 0.0 0 0 {name=l299 sig_type=std_logic lab=tap1}
N 2850.0 20.0 2830.0 20.0 {lab=tap2}
C {devices/lab_pin.sym} 2830.0 20.0 0 0 {name=l300 sig_type=std_logic lab=tap2}
N 2850.0 40.0 2830.0 40.0 {lab=tap3}
C {devices/lab_pin.sym} 2830.0 40.0 0 0 {name=l301 sig_type=std_logic lab=tap3}
N 2850.0 60.0 2830.0 60.0 {lab=tap4}
C {devices/lab_pin.sym} 2830.0 60.0 0 0 {name=l302 sig_type=std_logic lab=tap4}
N 2850.0 80.0 2830.0 80.0 {lab=tap5}
C {devices/lab_pin.sym} 2830.0 80.0 0 0 {name=l303 sig_type=std_logic lab=tap5}
N 2850.0 100.0 2830.0 100.0 {lab=tap6}
C {devices/lab_pin.sym} 2830.0 100.0 0 0 {name=l304 sig_type=std_logic lab=tap6}
N 2850.0 120.0 2830.0 120.0 {lab=tap7}
C {devices/lab_pin.sym} 2830.0 120.0 0 0 {name=l305 sig_type=std_logic lab=tap7}
N 2850.0 140.0 2830.0 140.0 {lab=tap8}
C {devices/lab_pin.sym} 2830.0 140.0 0 0 {name=l306 sig_type=std_logic lab=tap8}
N 2850.0 160.0 2830.0 160.0 {lab=tap9}
C {devices/lab_pin.sym} 2830.0 160.0 0 0 {name=l307 sig_type=std_logic lab=tap9}
N 2850.0 180.0 2830.0 180.0 {lab=tap10}
C {devices/lab_pin.sym} 2830.0 180.0 0 0 {name=l308 sig_type=std_logic lab=tap10}
N 2850.0 200.0 2830.0 200.0 {lab=tap11}
C {devices/lab_pin.sym} 2830.0 200.0 0 0 {name=l309 sig_type=std_logic lab=tap11}
N 2850.0 220.0 2830.0 220.0 {lab=tap12}
C {devices/lab_pin.sym} 2830.0 220.0 0 0 {name=l310 sig_type=std_logic lab=tap12}
N 2850.0 240.0 2830.0 240.0 {lab=tap13}
C {devices/lab_pin.sym} 2830.0 240.0 0 0 {name=l311 sig_type=std_logic lab=tap13}
N 2850.0 260.0 2830.0 260.0 {lab=tap14}
C {devices/lab_pin.sym} 2830.0 260.0 0 0 {name=l312 sig_type=std_logic lab=tap14}
N 2850.0 280.0 2830.0 280.0 {lab=tap15}
C {devices/lab_pin.sym} 2830.0 280.0 0 0 {name=l313 sig_type=std_logic lab=tap15}
N 3150.0 -280.0 3170.0 -280.0 {lab=outp6}
C {devices/lab_pin.sym} 3170.0 -280.0 0 1 {name=l314 sig_type=std_logic lab=outp6}
N 3150.0 -260.0 3170.0 -260.0 {lab=outn6}
C {devices/lab_pin.sym} 3170.0 -260.0 0 1 {name=l315 sig_type=std_logic lab=outn6}
N 3150.0 -240.0 3170.0 -240.0 {lab=rdy6}
C {devices/lab_pin.sym} 3170.0 -240.0 0 1 {name=l316 sig_type=std_logic lab=rdy6}
N 3150.0 -220.0 3170.0 -220.0 {lab=vdd}
C {devices/lab_pin.sym} 3170.0 -220.0 0 1 {name=l317 sig_type=std_logic lab=vdd}
N 3150.0 -200.0 3170.0 -200.0 {lab=vss}
C {devices/lab_pin.sym} 3170.0 -200.0 0 1 {name=l318 sig_type=std_logic lab=vss}
T {slice k takes trim bits 10(k-1) to 10(k-1)+9, each slice has its own input pair} 0 -360 0 0 0.3 0.3 {}
