caitrimsar delay bench: bank on floating top plates at +-4 mV, fired in conversion order

.param vcmt=0.35 vhalf=0.004 cplate=350f

* kit inverters for real digital edges and next-stage loads
.subckt load_inverter a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
.subckt edge_buffer a y vdd vss
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* The supply net is not called vdd: ngspice substitutes .param vdd into any node name
* past the 100th node of a subcircuit call, which the bank's supply is.
vsupply supply 0 {vdd}

* top plates, set through NMOS switches, then left floating
* The sign of the set level flips at 19 ns for the second conversion.
vsetp setp_src 0 pwl(0 {vcmt+vhalf} 19n {vcmt+vhalf} 19.1n {vcmt-vhalf})
vsetn setn_src 0 pwl(0 {vcmt-vhalf} 19n {vcmt-vhalf} 19.1n {vcmt+vhalf})
rsetp setp_src setp 50
rsetn setn_src setn 50
vtrack track_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd} 22n {vdd} 22.1n 0)
xtrack track_src track supply 0 edge_buffer
xswp plate_p track setp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn plate_n track setn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cplatep plate_p 0 {cplate}
cplaten plate_n 0 {cplate}

* conversion window, 3 ns to 19 ns and 23 ns to 39 ns
vconv conv 0 pwl(0 0 3n 0 3.1n {vdd} 19n {vdd} 19.1n 0 23n 0 23.1n {vdd} 39n {vdd} 39.1n 0)

* firing logic: park delay to fire1, settling delay from each ready to the next fire
.model to_digital adc_bridge(in_low=0.7 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model delay_park d_buffer(rise_delay=0.5n fall_delay=50p)
.model delay_settle d_and(rise_delay=0.4n fall_delay=50p)
aconv [conv] [conv_d] to_digital
ardy [rdy1 rdy2 rdy3 rdy4 rdy5 rdy6] [rdy1_d rdy2_d rdy3_d rdy4_d rdy5_d rdy6_d] to_digital
afire1 conv_d fire1_d delay_park
anext2 [conv_d rdy1_d] fire2_d delay_settle
anext3 [conv_d rdy2_d] fire3_d delay_settle
anext4 [conv_d rdy3_d] fire4_d delay_settle
anext5 [conv_d rdy4_d] fire5_d delay_settle
anext6 [conv_d rdy5_d] fire6_d delay_settle
afire [fire1_d fire2_d fire3_d fire4_d fire5_d fire6_d] [fire1_raw fire2_raw fire3_raw fire4_raw fire5_raw fire6_raw] to_analog
xedge1 fire1_raw fire1 supply 0 edge_buffer
xedge2 fire2_raw fire2 supply 0 edge_buffer
xedge3 fire3_raw fire3 supply 0 edge_buffer
xedge4 fire4_raw fire4 supply 0 edge_buffer
xedge5 fire5_raw fire5 supply 0 edge_buffer
xedge6 fire6_raw fire6 supply 0 edge_buffer

* comparators under test, trim codes zero, string powered
xstring 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 supply 0 trim_string
xdut plate_p plate_n plate_p plate_n plate_p plate_n plate_p plate_n plate_p plate_n plate_p plate_n
+ fire1 fire2 fire3 fire4 fire5 fire6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 outp1 outn1 rdy1 outp2 outn2 rdy2 outp3 outn3 rdy3
+ outp4 outn4 rdy4 outp5 outn5 rdy5 outp6 outn6 rdy6 supply 0
+ bank
xloadp1 outp1 supply 0 load_inverter
xloadn1 outn1 supply 0 load_inverter
xloadr1 rdy1 supply 0 load_inverter
xloadp2 outp2 supply 0 load_inverter
xloadn2 outn2 supply 0 load_inverter
xloadr2 rdy2 supply 0 load_inverter
xloadp3 outp3 supply 0 load_inverter
xloadn3 outn3 supply 0 load_inverter
xloadr3 rdy3 supply 0 load_inverter
xloadp4 outp4 supply 0 load_inverter
xloadn4 outn4 supply 0 load_inverter
xloadr4 rdy4 supply 0 load_inverter
xloadp5 outp5 supply 0 load_inverter
xloadn5 outn5 supply 0 load_inverter
xloadr5 rdy5 supply 0 load_inverter
xloadp6 outp6 supply 0 load_inverter
xloadn6 outn6 supply 0 load_inverter
xloadr6 rdy6 supply 0 load_inverter

.tran 50p 40n
.save v(outp1) v(outp2) v(outp3) v(outp4) v(outp5) v(outp6) v(fire1) v(fire2) v(fire3) v(fire4) v(fire5) v(fire6) v(rdy1) v(rdy2) v(rdy3) v(rdy4) v(rdy5) v(rdy6)

* fire to ready, both signs
.meas tran ready1_pos trig v(fire1) val={vdd/2} rise=1 targ v(rdy1) val={vdd/2} rise=1
.meas tran ready2_pos trig v(fire2) val={vdd/2} rise=1 targ v(rdy2) val={vdd/2} rise=1
.meas tran ready3_pos trig v(fire3) val={vdd/2} rise=1 targ v(rdy3) val={vdd/2} rise=1
.meas tran ready4_pos trig v(fire4) val={vdd/2} rise=1 targ v(rdy4) val={vdd/2} rise=1
.meas tran ready5_pos trig v(fire5) val={vdd/2} rise=1 targ v(rdy5) val={vdd/2} rise=1
.meas tran ready6_pos trig v(fire6) val={vdd/2} rise=1 targ v(rdy6) val={vdd/2} rise=1
.meas tran ready1_neg trig v(fire1) val={vdd/2} rise=2 targ v(rdy1) val={vdd/2} rise=2
.meas tran ready2_neg trig v(fire2) val={vdd/2} rise=2 targ v(rdy2) val={vdd/2} rise=2
.meas tran ready3_neg trig v(fire3) val={vdd/2} rise=2 targ v(rdy3) val={vdd/2} rise=2
.meas tran ready4_neg trig v(fire4) val={vdd/2} rise=2 targ v(rdy4) val={vdd/2} rise=2
.meas tran ready5_neg trig v(fire5) val={vdd/2} rise=2 targ v(rdy5) val={vdd/2} rise=2
.meas tran ready6_neg trig v(fire6) val={vdd/2} rise=2 targ v(rdy6) val={vdd/2} rise=2
.meas tran comparator1_ns param='max(ready1_pos, ready1_neg)*1e9'
.meas tran comparator2_ns param='max(ready2_pos, ready2_neg)*1e9'
.meas tran comparator3_ns param='max(ready3_pos, ready3_neg)*1e9'
.meas tran comparator4_ns param='max(ready4_pos, ready4_neg)*1e9'
.meas tran comparator5_ns param='max(ready5_pos, ready5_neg)*1e9'
.meas tran comparator6_ns param='max(ready6_pos, ready6_neg)*1e9'
.meas tran decision_ready_ns param='max(comparator1_ns, max(comparator2_ns, max(comparator3_ns, max(comparator4_ns, max(comparator5_ns, comparator6_ns)))))'

* every comparator must read the sign it was given
.meas tran outp1_pos find v(outp1) at=18.5n
.meas tran outp1_neg find v(outp1) at=38.5n
.meas tran outp2_pos find v(outp2) at=18.5n
.meas tran outp2_neg find v(outp2) at=38.5n
.meas tran outp3_pos find v(outp3) at=18.5n
.meas tran outp3_neg find v(outp3) at=38.5n
.meas tran outp4_pos find v(outp4) at=18.5n
.meas tran outp4_neg find v(outp4) at=38.5n
.meas tran outp5_pos find v(outp5) at=18.5n
.meas tran outp5_neg find v(outp5) at=38.5n
.meas tran outp6_pos find v(outp6) at=18.5n
.meas tran outp6_neg find v(outp6) at=38.5n
.meas tran wrong_decisions param='(outp1_pos < vdd/2) + (outp1_neg > vdd/2) + (outp2_pos < vdd/2) + (outp2_neg > vdd/2) + (outp3_pos < vdd/2) + (outp3_neg > vdd/2) + (outp4_pos < vdd/2) + (outp4_neg > vdd/2) + (outp5_pos < vdd/2) + (outp5_neg > vdd/2) + (outp6_pos < vdd/2) + (outp6_neg > vdd/2)'

.end
