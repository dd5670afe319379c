* flat extraction of the two-slice bank, as Magic writes it
X0 out1 inp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.0 w=0.42 l=0.15
X1 vdd inp1 out1 vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.4 as=0.1 ps=1.2 w=0.42 l=0.15
X2 x1_tail inp1 out1 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X3 x1_tail inp1 out1 vss sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X4 x1_tail inn1 out1 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X5 x1_tail inn1 out1 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X7 out2 inp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.0 w=0.42 l=0.15
X8 out2 inp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.0 w=0.42 l=0.15
X9 x2_tail inp2 out2 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X10 x2_tail inp2 out2 vss sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X11 x2_tail inn2 out2 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X12 x2_tail inn2 out2 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
C0 out1 vss 1.5f
C1 vss out1 0.5f
C2 inp1 inn1 0.25f
C3 out2 vss 0
