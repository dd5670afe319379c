v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -952 0 0 0.2 0.2 {}
P 4 5 130 -940 -130 -940 -130 940 130 940 130 -940 {}
B 5 -152.5 -932.5 -147.5 -927.5 {name=inp1 dir=in}
L 4 -150 -930 -130 -930 {}
T {inp1} -125 -934 0 0 0.2 0.2 {}
B 5 -152.5 -912.5 -147.5 -907.5 {name=inn1 dir=in}
L 4 -150 -910 -130 -910 {}
T {inn1} -125 -914 0 0 0.2 0.2 {}
B 5 -152.5 -892.5 -147.5 -887.5 {name=inp2 dir=in}
L 4 -150 -890 -130 -890 {}
T {inp2} -125 -894 0 0 0.2 0.2 {}
B 5 -152.5 -872.5 -147.5 -867.5 {name=inn2 dir=in}
L 4 -150 -870 -130 -870 {}
T {inn2} -125 -874 0 0 0.2 0.2 {}
B 5 -152.5 -852.5 -147.5 -847.5 {name=inp3 dir=in}
L 4 -150 -850 -130 -850 {}
T {inp3} -125 -854 0 0 0.2 0.2 {}
B 5 -152.5 -832.5 -147.5 -827.5 {name=inn3 dir=in}
L 4 -150 -830 -130 -830 {}
T {inn3} -125 -834 0 0 0.2 0.2 {}
B 5 -152.5 -812.5 -147.5 -807.5 {name=inp4 dir=in}
L 4 -150 -810 -130 -810 {}
T {inp4} -125 -814 0 0 0.2 0.2 {}
B 5 -152.5 -792.5 -147.5 -787.5 {name=inn4 dir=in}
L 4 -150 -790 -130 -790 {}
T {inn4} -125 -794 0 0 0.2 0.2 {}
B 5 -152.5 -772.5 -147.5 -767.5 {name=inp5 dir=in}
L 4 -150 -770 -130 -770 {}
T {inp5} -125 -774 0 0 0.2 0.2 {}
B 5 -152.5 -752.5 -147.5 -747.5 {name=inn5 dir=in}
L 4 -150 -750 -130 -750 {}
T {inn5} -125 -754 0 0 0.2 0.2 {}
B 5 -152.5 -732.5 -147.5 -727.5 {name=inp6 dir=in}
L 4 -150 -730 -130 -730 {}
T {inp6} -125 -734 0 0 0.2 0.2 {}
B 5 -152.5 -712.5 -147.5 -707.5 {name=inn6 dir=in}
L 4 -150 -710 -130 -710 {}
T {inn6} -125 -714 0 0 0.2 0.2 {}
B 5 -152.5 -692.5 -147.5 -687.5 {name=fire1 dir=in}
L 4 -150 -690 -130 -690 {}
T {fire1} -125 -694 0 0 0.2 0.2 {}
B 5 -152.5 -672.5 -147.5 -667.5 {name=fire2 dir=in}
L 4 -150 -670 -130 -670 {}
T {fire2} -125 -674 0 0 0.2 0.2 {}
B 5 -152.5 -652.5 -147.5 -647.5 {name=fire3 dir=in}
L 4 -150 -650 -130 -650 {}
T {fire3} -125 -654 0 0 0.2 0.2 {}
B 5 -152.5 -632.5 -147.5 -627.5 {name=fire4 dir=in}
L 4 -150 -630 -130 -630 {}
T {fire4} -125 -634 0 0 0.2 0.2 {}
B 5 -152.5 -612.5 -147.5 -607.5 {name=fire5 dir=in}
L 4 -150 -610 -130 -610 {}
T {fire5} -125 -614 0 0 0.2 0.2 {}
B 5 -152.5 -592.5 -147.5 -587.5 {name=fire6 dir=in}
L 4 -150 -590 -130 -590 {}
T {fire6} -125 -594 0 0 0.2 0.2 {}
B 5 -152.5 -572.5 -147.5 -567.5 {name=pd dir=in}
L 4 -150 -570 -130 -570 {}
T {pd} -125 -574 0 0 0.2 0.2 {}
B 5 -152.5 -552.5 -147.5 -547.5 {name=trim0 dir=in}
L 4 -150 -550 -130 -550 {}
T {trim0} -125 -554 0 0 0.2 0.2 {}
B 5 -152.5 -532.5 -147.5 -527.5 {name=trim1 dir=in}
L 4 -150 -530 -130 -530 {}
T {trim1} -125 -534 0 0 0.2 0.2 {}
B 5 -152.5 -512.5 -147.5 -507.5 {name=trim2 dir=in}
L 4 -150 -510 -130 -510 {}
T {trim2} -125 -514 0 0 0.2 0.2 {}
B 5 -152.5 -492.5 -147.5 -487.5 {name=trim3 dir=in}
L 4 -150 -490 -130 -490 {}
T {trim3} -125 -494 0 0 0.2 0.2 {}
B 5 -152.5 -472.5 -147.5 -467.5 {name=trim4 dir=in}
L 4 -150 -470 -130 -470 {}
T {trim4} -125 -474 0 0 0.2 0.2 {}
B 5 -152.5 -452.5 -147.5 -447.5 {name=trim5 dir=in}
L 4 -150 -450 -130 -450 {}
T {trim5} -125 -454 0 0 0.2 0.2 {}
B 5 -152.5 -432.5 -147.5 -427.5 {name=trim6 dir=in}
L 4 -150 -430 -130 -430 {}
T {trim6} -125 -434 0 0 0.2 0.2 {}
B 5 -152.5 -412.5 -147.5 -407.5 {name=trim7 dir=in}
L 4 -150 -410 -130 -410 {}
T {trim7} -125 -414 0 0 0.2 0.2 {}
B 5 -152.5 -392.5 -147.5 -387.5 {name=trim8 dir=in}
L 4 -150 -390 -130 -390 {}
T {trim8} -125 -394 0 0 0.2 0.2 {}
B 5 -152.5 -372.5 -147.5 -367.5 {name=trim9 dir=in}
L 4 -150 -370 -130 -370 {}
T {trim9} -125 -374 0 0 0.2 0.2 {}
B 5 -152.5 -352.5 -147.5 -347.5 {name=trim10 dir=in}
L 4 -150 -350 -130 -350 {}
T {trim10} -125 -354 0 0 0.2 0.2 {}
B 5 -152.5 -332.5 -147.5 -327.5 {name=trim11 dir=in}
L 4 -150 -330 -130 -330 {}
T {trim11} -125 -334 0 0 0.2 0.2 {}
B 5 -152.5 -312.5 -147.5 -307.5 {name=trim12 dir=in}
L 4 -150 -310 -130 -310 {}
T {trim12} -125 -314 0 0 0.2 0.2 {}
B 5 -152.5 -292.5 -147.5 -287.5 {name=trim13 dir=in}
L 4 -150 -290 -130 -290 {}
T {trim13} -125 -294 0 0 0.2 0.2 {}
B 5 -152.5 -272.5 -147.5 -267.5 {name=trim14 dir=in}
L 4 -150 -270 -130 -270 {}
T {trim14} -125 -274 0 0 0.2 0.2 {}
B 5 -152.5 -252.5 -147.5 -247.5 {name=trim15 dir=in}
L 4 -150 -250 -130 -250 {}
T {trim15} -125 -254 0 0 0.2 0.2 {}
B 5 -152.5 -232.5 -147.5 -227.5 {name=trim16 dir=in}
L 4 -150 -230 -130 -230 {}
T {trim16} -125 -234 0 0 0.2 0.2 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=trim17 dir=in}
L 4 -150 -210 -130 -210 {}
T {trim17} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=trim18 dir=in}
L 4 -150 -190 -130 -190 {}
T {trim18} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=trim19 dir=in}
L 4 -150 -170 -130 -170 {}
T {trim19} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=trim20 dir=in}
L 4 -150 -150 -130 -150 {}
T {trim20} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=trim21 dir=in}
L 4 -150 -130 -130 -130 {}
T {trim21} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=trim22 dir=in}
L 4 -150 -110 -130 -110 {}
T {trim22} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=trim23 dir=in}
L 4 -150 -90 -130 -90 {}
T {trim23} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=trim24 dir=in}
L 4 -150 -70 -130 -70 {}
T {trim24} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=trim25 dir=in}
L 4 -150 -50 -130 -50 {}
T {trim25} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=trim26 dir=in}
L 4 -150 -30 -130 -30 {}
T {trim26} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=trim27 dir=in}
L 4 -150 -10 -130 -10 {}
T {trim27} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=trim28 dir=in}
L 4 -150 10 -130 10 {}
T {trim28} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=trim29 dir=in}
L 4 -150 30 -130 30 {}
T {trim29} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=trim30 dir=in}
L 4 -150 50 -130 50 {}
T {trim30} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=trim31 dir=in}
L 4 -150 70 -130 70 {}
T {trim31} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=trim32 dir=in}
L 4 -150 90 -130 90 {}
T {trim32} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=trim33 dir=in}
L 4 -150 110 -130 110 {}
T {trim33} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=trim34 dir=in}
L 4 -150 130 -130 130 {}
T {trim34} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=trim35 dir=in}
L 4 -150 150 -130 150 {}
T {trim35} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=trim36 dir=in}
L 4 -150 170 -130 170 {}
T {trim36} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=trim37 dir=in}
L 4 -150 190 -130 190 {}
T {trim37} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=trim38 dir=in}
L 4 -150 210 -130 210 {}
T {trim38} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=trim39 dir=in}
L 4 -150 230 -130 230 {}
T {trim39} -125 226 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=trim40 dir=in}
L 4 -150 250 -130 250 {}
T {trim40} -125 246 0 0 0.2 0.2 {}
B 5 -152.5 267.5 -147.5 272.5 {name=trim41 dir=in}
L 4 -150 270 -130 270 {}
T {trim41} -125 266 0 0 0.2 0.2 {}
B 5 -152.5 287.5 -147.5 292.5 {name=trim42 dir=in}
L 4 -150 290 -130 290 {}
T {trim42} -125 286 0 0 0.2 0.2 {}
B 5 -152.5 307.5 -147.5 312.5 {name=trim43 dir=in}
L 4 -150 310 -130 310 {}
T {trim43} -125 306 0 0 0.2 0.2 {}
B 5 -152.5 327.5 -147.5 332.5 {name=trim44 dir=in}
L 4 -150 330 -130 330 {}
T {trim44} -125 326 0 0 0.2 0.2 {}
B 5 -152.5 347.5 -147.5 352.5 {name=trim45 dir=in}
L 4 -150 350 -130 350 {}
T {trim45} -125 346 0 0 0.2 0.2 {}
B 5 -152.5 367.5 -147.5 372.5 {name=trim46 dir=in}
L 4 -150 370 -130 370 {}
T {trim46} -125 366 0 0 0.2 0.2 {}
B 5 -152.5 387.5 -147.5 392.5 {name=trim47 dir=in}
L 4 -150 390 -130 390 {}
T {trim47} -125 386 0 0 0.2 0.2 {}
B 5 -152.5 407.5 -147.5 412.5 {name=trim48 dir=in}
L 4 -150 410 -130 410 {}
T {trim48} -125 406 0 0 0.2 0.2 {}
B 5 -152.5 427.5 -147.5 432.5 {name=trim49 dir=in}
L 4 -150 430 -130 430 {}
T {trim49} -125 426 0 0 0.2 0.2 {}
B 5 -152.5 447.5 -147.5 452.5 {name=trim50 dir=in}
L 4 -150 450 -130 450 {}
T {trim50} -125 446 0 0 0.2 0.2 {}
B 5 -152.5 467.5 -147.5 472.5 {name=trim51 dir=in}
L 4 -150 470 -130 470 {}
T {trim51} -125 466 0 0 0.2 0.2 {}
B 5 -152.5 487.5 -147.5 492.5 {name=trim52 dir=in}
L 4 -150 490 -130 490 {}
T {trim52} -125 486 0 0 0.2 0.2 {}
B 5 -152.5 507.5 -147.5 512.5 {name=trim53 dir=in}
L 4 -150 510 -130 510 {}
T {trim53} -125 506 0 0 0.2 0.2 {}
B 5 -152.5 527.5 -147.5 532.5 {name=trim54 dir=in}
L 4 -150 530 -130 530 {}
T {trim54} -125 526 0 0 0.2 0.2 {}
B 5 -152.5 547.5 -147.5 552.5 {name=trim55 dir=in}
L 4 -150 550 -130 550 {}
T {trim55} -125 546 0 0 0.2 0.2 {}
B 5 -152.5 567.5 -147.5 572.5 {name=trim56 dir=in}
L 4 -150 570 -130 570 {}
T {trim56} -125 566 0 0 0.2 0.2 {}
B 5 -152.5 587.5 -147.5 592.5 {name=trim57 dir=in}
L 4 -150 590 -130 590 {}
T {trim57} -125 586 0 0 0.2 0.2 {}
B 5 -152.5 607.5 -147.5 612.5 {name=trim58 dir=in}
L 4 -150 610 -130 610 {}
T {trim58} -125 606 0 0 0.2 0.2 {}
B 5 -152.5 627.5 -147.5 632.5 {name=trim59 dir=in}
L 4 -150 630 -130 630 {}
T {trim59} -125 626 0 0 0.2 0.2 {}
B 5 -152.5 647.5 -147.5 652.5 {name=tap1 dir=in}
L 4 -150 650 -130 650 {}
T {tap1} -125 646 0 0 0.2 0.2 {}
B 5 -152.5 667.5 -147.5 672.5 {name=tap2 dir=in}
L 4 -150 670 -130 670 {}
T {tap2} -125 666 0 0 0.2 0.2 {}
B 5 -152.5 687.5 -147.5 692.5 {name=tap3 dir=in}
L 4 -150 690 -130 690 {}
T {tap3} -125 686 0 0 0.2 0.2 {}
B 5 -152.5 707.5 -147.5 712.5 {name=tap4 dir=in}
L 4 -150 710 -130 710 {}
T {tap4} -125 706 0 0 0.2 0.2 {}
B 5 -152.5 727.5 -147.5 732.5 {name=tap5 dir=in}
L 4 -150 730 -130 730 {}
T {tap5} -125 726 0 0 0.2 0.2 {}
B 5 -152.5 747.5 -147.5 752.5 {name=tap6 dir=in}
L 4 -150 750 -130 750 {}
T {tap6} -125 746 0 0 0.2 0.2 {}
B 5 -152.5 767.5 -147.5 772.5 {name=tap7 dir=in}
L 4 -150 770 -130 770 {}
T {tap7} -125 766 0 0 0.2 0.2 {}
B 5 -152.5 787.5 -147.5 792.5 {name=tap8 dir=in}
L 4 -150 790 -130 790 {}
T {tap8} -125 786 0 0 0.2 0.2 {}
B 5 -152.5 807.5 -147.5 812.5 {name=tap9 dir=in}
L 4 -150 810 -130 810 {}
T {tap9} -125 806 0 0 0.2 0.2 {}
B 5 -152.5 827.5 -147.5 832.5 {name=tap10 dir=in}
L 4 -150 830 -130 830 {}
T {tap10} -125 826 0 0 0.2 0.2 {}
B 5 -152.5 847.5 -147.5 852.5 {name=tap11 dir=in}
L 4 -150 850 -130 850 {}
T {tap11} -125 846 0 0 0.2 0.2 {}
B 5 -152.5 867.5 -147.5 872.5 {name=tap12 dir=in}
L 4 -150 870 -130 870 {}
T {tap12} -125 866 0 0 0.2 0.2 {}
B 5 -152.5 887.5 -147.5 892.5 {name=tap13 dir=in}
L 4 -150 890 -130 890 {}
T {tap13} -125 886 0 0 0.2 0.2 {}
B 5 -152.5 907.5 -147.5 912.5 {name=tap14 dir=in}
L 4 -150 910 -130 910 {}
T {tap14} -125 906 0 0 0.2 0.2 {}
B 5 -152.5 927.5 -147.5 932.5 {name=tap15 dir=in}
L 4 -150 930 -130 930 {}
T {tap15} -125 926 0 0 0.2 0.2 {}
B 5 147.5 -932.5 152.5 -927.5 {name=outp1 dir=out}
L 4 130 -930 150 -930 {}
T {outp1} 125 -934 0 1 0.2 0.2 {}
B 5 147.5 -912.5 152.5 -907.5 {name=outn1 dir=out}
L 4 130 -910 150 -910 {}
T {outn1} 125 -914 0 1 0.2 0.2 {}
B 5 147.5 -892.5 152.5 -887.5 {name=rdy1 dir=out}
L 4 130 -890 150 -890 {}
T {rdy1} 125 -894 0 1 0.2 0.2 {}
B 5 147.5 -872.5 152.5 -867.5 {name=outp2 dir=out}
L 4 130 -870 150 -870 {}
T {outp2} 125 -874 0 1 0.2 0.2 {}
B 5 147.5 -852.5 152.5 -847.5 {name=outn2 dir=out}
L 4 130 -850 150 -850 {}
T {outn2} 125 -854 0 1 0.2 0.2 {}
B 5 147.5 -832.5 152.5 -827.5 {name=rdy2 dir=out}
L 4 130 -830 150 -830 {}
T {rdy2} 125 -834 0 1 0.2 0.2 {}
B 5 147.5 -812.5 152.5 -807.5 {name=outp3 dir=out}
L 4 130 -810 150 -810 {}
T {outp3} 125 -814 0 1 0.2 0.2 {}
B 5 147.5 -792.5 152.5 -787.5 {name=outn3 dir=out}
L 4 130 -790 150 -790 {}
T {outn3} 125 -794 0 1 0.2 0.2 {}
B 5 147.5 -772.5 152.5 -767.5 {name=rdy3 dir=out}
L 4 130 -770 150 -770 {}
T {rdy3} 125 -774 0 1 0.2 0.2 {}
B 5 147.5 -752.5 152.5 -747.5 {name=outp4 dir=out}
L 4 130 -750 150 -750 {}
T {outp4} 125 -754 0 1 0.2 0.2 {}
B 5 147.5 -732.5 152.5 -727.5 {name=outn4 dir=out}
L 4 130 -730 150 -730 {}
T {outn4} 125 -734 0 1 0.2 0.2 {}
B 5 147.5 -712.5 152.5 -707.5 {name=rdy4 dir=out}
L 4 130 -710 150 -710 {}
T {rdy4} 125 -714 0 1 0.2 0.2 {}
B 5 147.5 -692.5 152.5 -687.5 {name=outp5 dir=out}
L 4 130 -690 150 -690 {}
T {outp5} 125 -694 0 1 0.2 0.2 {}
B 5 147.5 -672.5 152.5 -667.5 {name=outn5 dir=out}
L 4 130 -670 150 -670 {}
T {outn5} 125 -674 0 1 0.2 0.2 {}
B 5 147.5 -652.5 152.5 -647.5 {name=rdy5 dir=out}
L 4 130 -650 150 -650 {}
T {rdy5} 125 -654 0 1 0.2 0.2 {}
B 5 147.5 -632.5 152.5 -627.5 {name=outp6 dir=out}
L 4 130 -630 150 -630 {}
T {outp6} 125 -634 0 1 0.2 0.2 {}
B 5 147.5 -612.5 152.5 -607.5 {name=outn6 dir=out}
L 4 130 -610 150 -610 {}
T {outn6} 125 -614 0 1 0.2 0.2 {}
B 5 147.5 -592.5 152.5 -587.5 {name=rdy6 dir=out}
L 4 130 -590 150 -590 {}
T {rdy6} 125 -594 0 1 0.2 0.2 {}
B 5 147.5 -572.5 152.5 -567.5 {name=vdd dir=inout}
L 7 130 -570 150 -570 {}
T {vdd} 125 -574 0 1 0.2 0.2 {}
B 5 147.5 -552.5 152.5 -547.5 {name=vss dir=inout}
L 7 130 -550 150 -550 {}
T {vss} 125 -554 0 1 0.2 0.2 {}
