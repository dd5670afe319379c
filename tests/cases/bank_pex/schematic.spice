* two-slice bank for the bank_pex test
.subckt slice inp inn out vdd vss
Xleg out inp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=2
Xpa tail inp out vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 m=1
Xpb tail inp out vss sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 m=1
Xpc tail inn out vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 m=1
Xpd tail inn out vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 m=1
.ends
.subckt bank inp1 inn1 out1 inp2 inn2 out2 vdd vss
x1 inp1 inn1 out1 vdd vss slice
x2 inp2 inn2 out2 vdd vss slice
.ends
