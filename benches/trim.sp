* caitrimsar trim bench: trip points against trim codes, and well settling after a pd release

* 100 MHz decisions, comparators fire while clk is low; the fine searches need no 40 MHz pacing
* because a shunt switches at once. Every coarse change gets its own settling cycles, and every
* chained search two, while the well kicked by the code change recovers. A slow decision gets a
* second cycle (decision window below).
* The bench runs in two parts. Part 1 searches every fine code of
* every slice at coarse 0, and the full trim both ways. Part 2 searches every coarse code at
* fine 0 and every fine code at coarse 0 once over the bank, each slice taking a block of five
* neighbouring codes, then releases pd at the largest coarse code (trim_post.py forms the
* combined map from part 2).
.param part=1
.param tper=10n
* Part 1 takes 368 cycles and part 2 187 before the release, and each extended decision adds one.
.param ncycles={part == 2 ? 250 : 405}
.param tstop={ncycles*tper+2n}
.csparam tstop={tstop}

* The supply net is not called vdd, because ngspice substitutes .param vdd into a node name
* past the 100th node of a subcircuit call, which the bank's supply is.
vsupply supply 0 {vdd}
vdigital vdig 0 {vdd}

* clock and firing through a kit NAND gate
* The sequencer samples the decisions half a nanosecond before the comparators reset, because
* on the reset edge itself a fast corner clears outp before the bridged clock edge arrives.
vclock clk 0 pulse(0 {vdd} 1n 100p 100p {0.25*tper-100p} {tper})
vsample sample 0 pulse(0 {vdd} 0.5n 100p 100p {0.25*tper-100p} {tper})
* The NAND2 must be of drive 4 to pull fire down as fast as the inverter of drive 2 did. With drive 2
* the reset edge came about 0.15 ns later, so at tt the coarse step from -15 to 0 lowered welln while
* the tail was still up, and the forward bias read 0.250 V instead of 0.213 V.
xfire clk holdb 0 0 vdig vdig fire sky130_fd_sc_hd__nand2_4

* decision window
* A decision still open at the sample edge keeps every comparator firing through the next cycle,
* once, so that it gets about 16.5 ns, within the 18.75 ns low phase that calibration gives it at
* 40 MHz. The sequencer takes that cycle as a repeated step at the same code, and allows the
* extension only there (extendq). The flop is built from XSPICE gates, because the sequencer's
* outputs follow the sample edge by the d_cosim delay of 1 ns, after clk has risen. The ready
* signals are read at a single threshold, the same for the flop and the sequencer, because an
* unknown state from a ready edge caught at the sample edge would hold fire at half supply.
.model to_ready adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ready_nand d_nand(rise_delay=10p fall_delay=10p input_load=1e-15)
.model hold_once d_and(rise_delay=10p fall_delay=10p input_load=1e-15)
.model hold_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
abridge_ready [rdy1 rdy2 rdy3 rdy4 rdy5 rdy6] [rdyh1 rdyh2 rdyh3 rdyh4 rdyh5 rdyh6] to_ready
aopen [rdyh1 rdyh2 rdyh3 rdyh4 rdyh5 rdyh6] open ready_nand
aonce [open extendq holdqb] holdnext hold_once
ahold holdnext clkq null null holdq holdqb hold_flop
abridge_hold [holdq] [holdb] to_inverter

* sequencer in d_cosim
.model cosim_seq d_cosim simulation="$ROOT/build/cosim/trim_seq.so"
.model to_digital adc_bridge(in_low=0.7 in_high=0.9 rise_delay=10p fall_delay=10p)
vpart partsel 0 {part == 2 ? vdd : 0}
.model to_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=50p t_fall=50p)
.model to_inverter dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p)
abridge_in [partsel sample outp1 outp2 outp3 outp4 outp5 outp6] [partq clkq decq1 decq2 decq3 decq4 decq5 decq6] to_digital
asequencer [partq clkq rdyh1 rdyh2 rdyh3 rdyh4 rdyh5 rdyh6 decq1 decq2 decq3 decq4 decq5 decq6]
+ [phase5 phase4 phase3 phase2 phase1 phase0 pdq calq failq missq clipq extendq c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_11 c3_10 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 c4_11 c4_10 c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 c5_11 c5_10 c5_9 c5_8 c5_7 c5_6 c5_5 c5_4 c5_3 c5_2 c5_1 c5_0 c6_11 c6_10 c6_9 c6_8 c6_7 c6_6 c6_5 c6_4 c6_3 c6_2 c6_1 c6_0 tq59 tq58 tq57 tq56 tq55 tq54 tq53 tq52 tq51 tq50 tq49 tq48 tq47 tq46 tq45 tq44 tq43 tq42 tq41 tq40 tq39 tq38 tq37 tq36 tq35 tq34 tq33 tq32 tq31 tq30 tq29 tq28 tq27 tq26 tq25 tq24 tq23 tq22 tq21 tq20 tq19 tq18 tq17 tq16 tq15 tq14 tq13 tq12 tq11 tq10 tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0] cosim_seq
abridge_status [phase5 phase4 phase3 phase2 phase1 phase0 clipq missq] [ph5 ph4 ph3 ph2 ph1 ph0 clip miss] to_level
abridge_codes [c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_11 c3_10 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 c4_11 c4_10 c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 c5_11 c5_10 c5_9 c5_8 c5_7 c5_6 c5_5 c5_4 c5_3 c5_2 c5_1 c5_0 c6_11 c6_10 c6_9 c6_8 c6_7 c6_6 c6_5 c6_4 c6_3 c6_2 c6_1 c6_0]
+ [ca1_11 ca1_10 ca1_9 ca1_8 ca1_7 ca1_6 ca1_5 ca1_4 ca1_3 ca1_2 ca1_1 ca1_0 ca2_11 ca2_10 ca2_9 ca2_8 ca2_7 ca2_6 ca2_5 ca2_4 ca2_3 ca2_2 ca2_1 ca2_0 ca3_11 ca3_10 ca3_9 ca3_8 ca3_7 ca3_6 ca3_5 ca3_4 ca3_3 ca3_2 ca3_1 ca3_0 ca4_11 ca4_10 ca4_9 ca4_8 ca4_7 ca4_6 ca4_5 ca4_4 ca4_3 ca4_2 ca4_1 ca4_0 ca5_11 ca5_10 ca5_9 ca5_8 ca5_7 ca5_6 ca5_5 ca5_4 ca5_3 ca5_2 ca5_1 ca5_0 ca6_11 ca6_10 ca6_9 ca6_8 ca6_7 ca6_6 ca6_5 ca6_4 ca6_3 ca6_2 ca6_1 ca6_0] to_level
abridge_trim [tq59 tq58 tq57 tq56 tq55 tq54 tq53 tq52 tq51 tq50 tq49 tq48 tq47 tq46 tq45 tq44 tq43 tq42 tq41 tq40 tq39 tq38 tq37 tq36 tq35 tq34 tq33 tq32 tq31 tq30 tq29 tq28 tq27 tq26 tq25 tq24 tq23 tq22 tq21 tq20 tq19 tq18 tq17 tq16 tq15 tq14 tq13 tq12 tq11 tq10 tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 pdq]
+ [trimb59 trimb58 trimb57 trimb56 trimb55 trimb54 trimb53 trimb52 trimb51 trimb50 trimb49 trimb48 trimb47 trimb46 trimb45 trimb44 trimb43 trimb42 trimb41 trimb40 trimb39 trimb38 trimb37 trimb36 trimb35 trimb34 trimb33 trimb32 trimb31 trimb30 trimb29 trimb28 trimb27 trimb26 trimb25 trimb24 trimb23 trimb22 trimb21 trimb20 trimb19 trimb18 trimb17 trimb16 trimb15 trimb14 trimb13 trimb12 trimb11 trimb10 trimb9 trimb8 trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 pdb] to_inverter

* slice inputs from the search codes, 0.05 mV a step, through 50 ohm
bcode1 vin1 0 v=0.05m*(1*v(ca1_0) + 2*v(ca1_1) + 4*v(ca1_2) + 8*v(ca1_3) + 16*v(ca1_4) + 32*v(ca1_5) + 64*v(ca1_6) + 128*v(ca1_7) + 256*v(ca1_8) + 512*v(ca1_9) + 1024*v(ca1_10) - 2048*v(ca1_11))
bcode2 vin2 0 v=0.05m*(1*v(ca2_0) + 2*v(ca2_1) + 4*v(ca2_2) + 8*v(ca2_3) + 16*v(ca2_4) + 32*v(ca2_5) + 64*v(ca2_6) + 128*v(ca2_7) + 256*v(ca2_8) + 512*v(ca2_9) + 1024*v(ca2_10) - 2048*v(ca2_11))
bcode3 vin3 0 v=0.05m*(1*v(ca3_0) + 2*v(ca3_1) + 4*v(ca3_2) + 8*v(ca3_3) + 16*v(ca3_4) + 32*v(ca3_5) + 64*v(ca3_6) + 128*v(ca3_7) + 256*v(ca3_8) + 512*v(ca3_9) + 1024*v(ca3_10) - 2048*v(ca3_11))
bcode4 vin4 0 v=0.05m*(1*v(ca4_0) + 2*v(ca4_1) + 4*v(ca4_2) + 8*v(ca4_3) + 16*v(ca4_4) + 32*v(ca4_5) + 64*v(ca4_6) + 128*v(ca4_7) + 256*v(ca4_8) + 512*v(ca4_9) + 1024*v(ca4_10) - 2048*v(ca4_11))
bcode5 vin5 0 v=0.05m*(1*v(ca5_0) + 2*v(ca5_1) + 4*v(ca5_2) + 8*v(ca5_3) + 16*v(ca5_4) + 32*v(ca5_5) + 64*v(ca5_6) + 128*v(ca5_7) + 256*v(ca5_8) + 512*v(ca5_9) + 1024*v(ca5_10) - 2048*v(ca5_11))
bcode6 vin6 0 v=0.05m*(1*v(ca6_0) + 2*v(ca6_1) + 4*v(ca6_2) + 8*v(ca6_3) + 16*v(ca6_4) + 32*v(ca6_5) + 64*v(ca6_6) + 128*v(ca6_7) + 256*v(ca6_8) + 512*v(ca6_9) + 1024*v(ca6_10) - 2048*v(ca6_11))
binp1 inp1_s 0 v=0.35+0.5*v(vin1)
binn1 inn1_s 0 v=0.35-0.5*v(vin1)
rinp1 inp1_s inp1 50
rinn1 inn1_s inn1 50
binp2 inp2_s 0 v=0.35+0.5*v(vin2)
binn2 inn2_s 0 v=0.35-0.5*v(vin2)
rinp2 inp2_s inp2 50
rinn2 inn2_s inn2 50
binp3 inp3_s 0 v=0.35+0.5*v(vin3)
binn3 inn3_s 0 v=0.35-0.5*v(vin3)
rinp3 inp3_s inp3 50
rinn3 inn3_s inn3 50
binp4 inp4_s 0 v=0.35+0.5*v(vin4)
binn4 inn4_s 0 v=0.35-0.5*v(vin4)
rinp4 inp4_s inp4 50
rinn4 inn4_s inn4 50
binp5 inp5_s 0 v=0.35+0.5*v(vin5)
binn5 inn5_s 0 v=0.35-0.5*v(vin5)
rinp5 inp5_s inp5 50
rinn5 inn5_s inn5 50
binp6 inp6_s 0 v=0.35+0.5*v(vin6)
binn6 inn6_s 0 v=0.35-0.5*v(vin6)
rinp6 inp6_s inp6 50
rinn6 inn6_s inn6 50

* bank and string, trim and pd through kit inverters
xtrim0 trimb0 0 0 vdig vdig trim0 sky130_fd_sc_hd__inv_1
xtrim1 trimb1 0 0 vdig vdig trim1 sky130_fd_sc_hd__inv_1
xtrim2 trimb2 0 0 vdig vdig trim2 sky130_fd_sc_hd__inv_1
xtrim3 trimb3 0 0 vdig vdig trim3 sky130_fd_sc_hd__inv_1
xtrim4 trimb4 0 0 vdig vdig trim4 sky130_fd_sc_hd__inv_1
xtrim5 trimb5 0 0 vdig vdig trim5 sky130_fd_sc_hd__inv_1
xtrim6 trimb6 0 0 vdig vdig trim6 sky130_fd_sc_hd__inv_1
xtrim7 trimb7 0 0 vdig vdig trim7 sky130_fd_sc_hd__inv_1
xtrim8 trimb8 0 0 vdig vdig trim8 sky130_fd_sc_hd__inv_1
xtrim9 trimb9 0 0 vdig vdig trim9 sky130_fd_sc_hd__inv_1
xtrim10 trimb10 0 0 vdig vdig trim10 sky130_fd_sc_hd__inv_1
xtrim11 trimb11 0 0 vdig vdig trim11 sky130_fd_sc_hd__inv_1
xtrim12 trimb12 0 0 vdig vdig trim12 sky130_fd_sc_hd__inv_1
xtrim13 trimb13 0 0 vdig vdig trim13 sky130_fd_sc_hd__inv_1
xtrim14 trimb14 0 0 vdig vdig trim14 sky130_fd_sc_hd__inv_1
xtrim15 trimb15 0 0 vdig vdig trim15 sky130_fd_sc_hd__inv_1
xtrim16 trimb16 0 0 vdig vdig trim16 sky130_fd_sc_hd__inv_1
xtrim17 trimb17 0 0 vdig vdig trim17 sky130_fd_sc_hd__inv_1
xtrim18 trimb18 0 0 vdig vdig trim18 sky130_fd_sc_hd__inv_1
xtrim19 trimb19 0 0 vdig vdig trim19 sky130_fd_sc_hd__inv_1
xtrim20 trimb20 0 0 vdig vdig trim20 sky130_fd_sc_hd__inv_1
xtrim21 trimb21 0 0 vdig vdig trim21 sky130_fd_sc_hd__inv_1
xtrim22 trimb22 0 0 vdig vdig trim22 sky130_fd_sc_hd__inv_1
xtrim23 trimb23 0 0 vdig vdig trim23 sky130_fd_sc_hd__inv_1
xtrim24 trimb24 0 0 vdig vdig trim24 sky130_fd_sc_hd__inv_1
xtrim25 trimb25 0 0 vdig vdig trim25 sky130_fd_sc_hd__inv_1
xtrim26 trimb26 0 0 vdig vdig trim26 sky130_fd_sc_hd__inv_1
xtrim27 trimb27 0 0 vdig vdig trim27 sky130_fd_sc_hd__inv_1
xtrim28 trimb28 0 0 vdig vdig trim28 sky130_fd_sc_hd__inv_1
xtrim29 trimb29 0 0 vdig vdig trim29 sky130_fd_sc_hd__inv_1
xtrim30 trimb30 0 0 vdig vdig trim30 sky130_fd_sc_hd__inv_1
xtrim31 trimb31 0 0 vdig vdig trim31 sky130_fd_sc_hd__inv_1
xtrim32 trimb32 0 0 vdig vdig trim32 sky130_fd_sc_hd__inv_1
xtrim33 trimb33 0 0 vdig vdig trim33 sky130_fd_sc_hd__inv_1
xtrim34 trimb34 0 0 vdig vdig trim34 sky130_fd_sc_hd__inv_1
xtrim35 trimb35 0 0 vdig vdig trim35 sky130_fd_sc_hd__inv_1
xtrim36 trimb36 0 0 vdig vdig trim36 sky130_fd_sc_hd__inv_1
xtrim37 trimb37 0 0 vdig vdig trim37 sky130_fd_sc_hd__inv_1
xtrim38 trimb38 0 0 vdig vdig trim38 sky130_fd_sc_hd__inv_1
xtrim39 trimb39 0 0 vdig vdig trim39 sky130_fd_sc_hd__inv_1
xtrim40 trimb40 0 0 vdig vdig trim40 sky130_fd_sc_hd__inv_1
xtrim41 trimb41 0 0 vdig vdig trim41 sky130_fd_sc_hd__inv_1
xtrim42 trimb42 0 0 vdig vdig trim42 sky130_fd_sc_hd__inv_1
xtrim43 trimb43 0 0 vdig vdig trim43 sky130_fd_sc_hd__inv_1
xtrim44 trimb44 0 0 vdig vdig trim44 sky130_fd_sc_hd__inv_1
xtrim45 trimb45 0 0 vdig vdig trim45 sky130_fd_sc_hd__inv_1
xtrim46 trimb46 0 0 vdig vdig trim46 sky130_fd_sc_hd__inv_1
xtrim47 trimb47 0 0 vdig vdig trim47 sky130_fd_sc_hd__inv_1
xtrim48 trimb48 0 0 vdig vdig trim48 sky130_fd_sc_hd__inv_1
xtrim49 trimb49 0 0 vdig vdig trim49 sky130_fd_sc_hd__inv_1
xtrim50 trimb50 0 0 vdig vdig trim50 sky130_fd_sc_hd__inv_1
xtrim51 trimb51 0 0 vdig vdig trim51 sky130_fd_sc_hd__inv_1
xtrim52 trimb52 0 0 vdig vdig trim52 sky130_fd_sc_hd__inv_1
xtrim53 trimb53 0 0 vdig vdig trim53 sky130_fd_sc_hd__inv_1
xtrim54 trimb54 0 0 vdig vdig trim54 sky130_fd_sc_hd__inv_1
xtrim55 trimb55 0 0 vdig vdig trim55 sky130_fd_sc_hd__inv_1
xtrim56 trimb56 0 0 vdig vdig trim56 sky130_fd_sc_hd__inv_1
xtrim57 trimb57 0 0 vdig vdig trim57 sky130_fd_sc_hd__inv_1
xtrim58 trimb58 0 0 vdig vdig trim58 sky130_fd_sc_hd__inv_1
xtrim59 trimb59 0 0 vdig vdig trim59 sky130_fd_sc_hd__inv_1
xpowerdown pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1
xdut inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6
+ fire fire fire fire fire fire pd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ outp1 outn1 rdy1 outp2 outn2 rdy2 outp3 outn3 rdy3 outp4 outn4 rdy4 outp5 outn5 rdy5 outp6 outn6 rdy6 supply 0 bank
xstring pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 supply 0 trim_string
xloadp1 outp1 0 0 vdig vdig ncp1 sky130_fd_sc_hd__inv_1
xloadn1 outn1 0 0 vdig vdig ncn1 sky130_fd_sc_hd__inv_1
xloadr1 rdy1 0 0 vdig vdig ncr1 sky130_fd_sc_hd__inv_1
xloadp2 outp2 0 0 vdig vdig ncp2 sky130_fd_sc_hd__inv_1
xloadn2 outn2 0 0 vdig vdig ncn2 sky130_fd_sc_hd__inv_1
xloadr2 rdy2 0 0 vdig vdig ncr2 sky130_fd_sc_hd__inv_1
xloadp3 outp3 0 0 vdig vdig ncp3 sky130_fd_sc_hd__inv_1
xloadn3 outn3 0 0 vdig vdig ncn3 sky130_fd_sc_hd__inv_1
xloadr3 rdy3 0 0 vdig vdig ncr3 sky130_fd_sc_hd__inv_1
xloadp4 outp4 0 0 vdig vdig ncp4 sky130_fd_sc_hd__inv_1
xloadn4 outn4 0 0 vdig vdig ncn4 sky130_fd_sc_hd__inv_1
xloadr4 rdy4 0 0 vdig vdig ncr4 sky130_fd_sc_hd__inv_1
xloadp5 outp5 0 0 vdig vdig ncp5 sky130_fd_sc_hd__inv_1
xloadn5 outn5 0 0 vdig vdig ncn5 sky130_fd_sc_hd__inv_1
xloadr5 rdy5 0 0 vdig vdig ncr5 sky130_fd_sc_hd__inv_1
xloadp6 outp6 0 0 vdig vdig ncp6 sky130_fd_sc_hd__inv_1
xloadn6 outn6 0 0 vdig vdig ncn6 sky130_fd_sc_hd__inv_1
xloadr6 rdy6 0 0 vdig vdig ncr6 sky130_fd_sc_hd__inv_1

.control
save v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(clip) v(miss) v(clk) v(pd)
+ v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6)
+ v(xdut.x1.wellp) v(xdut.x1.welln) v(xdut.x2.wellp) v(xdut.x2.welln) v(xdut.x3.wellp) v(xdut.x3.welln) v(xdut.x4.wellp) v(xdut.x4.welln) v(xdut.x5.wellp) v(xdut.x5.welln) v(xdut.x6.wellp) v(xdut.x6.welln)
+ v(xdut.x1.tail) v(xdut.x2.tail) v(xdut.x3.tail) v(xdut.x4.tail) v(xdut.x5.tail) v(xdut.x6.tail)
tran 100p $&tstop

* forward bias of every input device's source junction, at full time resolution
let biasp1 = v(xdut.x1.tail) - v(xdut.x1.wellp)
meas tran forwardp1 max biasp1
let biasn1 = v(xdut.x1.tail) - v(xdut.x1.welln)
meas tran forwardn1 max biasn1
let biasp2 = v(xdut.x2.tail) - v(xdut.x2.wellp)
meas tran forwardp2 max biasp2
let biasn2 = v(xdut.x2.tail) - v(xdut.x2.welln)
meas tran forwardn2 max biasn2
let biasp3 = v(xdut.x3.tail) - v(xdut.x3.wellp)
meas tran forwardp3 max biasp3
let biasn3 = v(xdut.x3.tail) - v(xdut.x3.welln)
meas tran forwardn3 max biasn3
let biasp4 = v(xdut.x4.tail) - v(xdut.x4.wellp)
meas tran forwardp4 max biasp4
let biasn4 = v(xdut.x4.tail) - v(xdut.x4.welln)
meas tran forwardn4 max biasn4
let biasp5 = v(xdut.x5.tail) - v(xdut.x5.wellp)
meas tran forwardp5 max biasp5
let biasn5 = v(xdut.x5.tail) - v(xdut.x5.welln)
meas tran forwardn5 max biasn5
let biasp6 = v(xdut.x6.tail) - v(xdut.x6.wellp)
meas tran forwardp6 max biasp6
let biasn6 = v(xdut.x6.tail) - v(xdut.x6.welln)
meas tran forwardn6 max biasn6
let forward = forwardp1
let forward = (forwardn1 gt forward) * forwardn1 + (forwardn1 le forward) * forward
let forward = (forwardp2 gt forward) * forwardp2 + (forwardp2 le forward) * forward
let forward = (forwardn2 gt forward) * forwardn2 + (forwardn2 le forward) * forward
let forward = (forwardp3 gt forward) * forwardp3 + (forwardp3 le forward) * forward
let forward = (forwardn3 gt forward) * forwardn3 + (forwardn3 le forward) * forward
let forward = (forwardp4 gt forward) * forwardp4 + (forwardp4 le forward) * forward
let forward = (forwardn4 gt forward) * forwardn4 + (forwardn4 le forward) * forward
let forward = (forwardp5 gt forward) * forwardp5 + (forwardp5 le forward) * forward
let forward = (forwardn5 gt forward) * forwardn5 + (forwardn5 le forward) * forward
let forward = (forwardp6 gt forward) * forwardp6 + (forwardp6 le forward) * forward
let forward = (forwardn6 gt forward) * forwardn6 + (forwardn6 le forward) * forward
echo "forward_bias_v = $&forward"

* waveforms for trim_post.py
let wellp1 = v(xdut.x1.wellp)
let welln1 = v(xdut.x1.welln)
let wellp2 = v(xdut.x2.wellp)
let welln2 = v(xdut.x2.welln)
let wellp3 = v(xdut.x3.wellp)
let welln3 = v(xdut.x3.welln)
let wellp4 = v(xdut.x4.wellp)
let welln4 = v(xdut.x4.welln)
let wellp5 = v(xdut.x5.wellp)
let welln5 = v(xdut.x5.welln)
let wellp6 = v(xdut.x6.wellp)
let welln6 = v(xdut.x6.welln)
linearize v(clk) v(pd) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(clip) v(miss) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) wellp1 welln1 wellp2 welln2 wellp3 welln3 wellp4 welln4 wellp5 welln5 wellp6 welln6
set wr_singlescale
set wr_vecnames
wrdata trim_waves.txt v(clk) v(pd) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(clip) v(miss) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) wellp1 welln1 wellp2 welln2 wellp3 welln3 wellp4 welln4 wellp5 welln5 wellp6 welln6
.endc
.end
