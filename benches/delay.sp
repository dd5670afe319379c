caitrimsar delay bench: bank on floating top plates at +-4 mV, fired in conversion order, at trim zero and at coarse +-15

.param vcmt=0.35 vhalf=0.004 cplate=350f
.param coarse_on=0 coarse_sign=0
.param offset1=0 offset2=0 offset3=0 offset4=0 offset5=0 offset6=0
.csparam supply_level={vdd}
.csparam vcmt_level={vcmt}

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
* The sign of the set level flips at 22 ns for the second conversion.
vsetp setp_src 0 pwl(0 {vcmt+vhalf} 22n {vcmt+vhalf} 22.1n {vcmt-vhalf})
vsetn setn_src 0 pwl(0 {vcmt-vhalf} 22n {vcmt-vhalf} 22.1n {vcmt+vhalf})
rsetp setp_src setp 50
rsetn setn_src setn 50
vtrack track_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0)
xtrack track_src track supply 0 edge_buffer
xswp plate_p track setp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn plate_n track setn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cplatep plate_p 0 {cplate}
cplaten plate_n 0 {cplate}

* A trimmed comparator's trip point lies tens of mV off zero, so each slice meets the plates
* through a differential offset equal to its own trip point. The offsets pass every kick, so
* the later comparators still see the common mode of the earlier decisions.
voffsetp1 inp1 plate_p {offset1/2}
voffsetn1 plate_n inn1 {offset1/2}
voffsetp2 inp2 plate_p {offset2/2}
voffsetn2 plate_n inn2 {offset2/2}
voffsetp3 inp3 plate_p {offset3/2}
voffsetn3 plate_n inn3 {offset3/2}
voffsetp4 inp4 plate_p {offset4/2}
voffsetn4 plate_n inn4 {offset4/2}
voffsetp5 inp5 plate_p {offset5/2}
voffsetn5 plate_n inn5 {offset5/2}
voffsetp6 inp6 plate_p {offset6/2}
voffsetn6 plate_n inn6 {offset6/2}

* the converter's conversion phase at 40 MS/s, the low 18.75 ns of the clock: 3 ns to 21.75 ns,
* then 6.25 ns of tracking, and 28 ns to 46.75 ns
vconv conv 0 pwl(0 0 3n 0 3.1n {vdd} 21.75n {vdd} 21.85n 0 28n 0 28.1n {vdd} 46.75n {vdd} 46.85n 0)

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

* trim codes, the same on every comparator: coarse magnitude 15 or 0 and the coarse sign, fine 0
vcoarse coarse 0 {coarse_on*vdd}
vsign sign 0 {coarse_sign*vdd}

* comparators under test, string powered
xstring 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 supply 0 trim_string
xdut inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6
+ fire1 fire2 fire3 fire4 fire5 fire6 0
+ coarse coarse coarse coarse sign 0 0 0 0 0 coarse coarse coarse coarse sign 0 0 0 0 0 coarse coarse coarse coarse sign 0 0 0 0 0 coarse coarse coarse coarse sign 0 0 0 0 0 coarse coarse coarse coarse sign 0 0 0 0 0 coarse coarse coarse coarse sign 0 0 0 0 0
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ outp1 outn1 rdy1 outp2 outn2 rdy2 outp3 outn3 rdy3 outp4 outn4 rdy4 outp5 outn5 rdy5 outp6 outn6 rdy6 supply 0 bank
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

.control
save v(plate_p) v(plate_n) v(outp1) v(fire1) v(rdy1) v(outp2) v(fire2) v(rdy2) v(outp3) v(fire3) v(rdy3) v(outp4) v(fire4) v(rdy4) v(outp5) v(fire5) v(rdy5) v(outp6) v(fire6) v(rdy6)
let level = supply_level / 2
set half = "$&level"
let total_wrong = 0
let slowest = 0

* trim code zero, with the common mode that each comparator meets as it fires
reset
tran 50p 47n
meas tran ready1_pos trig v(fire1) val=$half rise=1 targ v(rdy1) val=$half rise=1
meas tran ready1_neg trig v(fire1) val=$half rise=2 targ v(rdy1) val=$half rise=2
meas tran outp1_pos find v(outp1) at=21.5n
meas tran outp1_neg find v(outp1) at=46.5n
meas tran ready2_pos trig v(fire2) val=$half rise=1 targ v(rdy2) val=$half rise=1
meas tran ready2_neg trig v(fire2) val=$half rise=2 targ v(rdy2) val=$half rise=2
meas tran outp2_pos find v(outp2) at=21.5n
meas tran outp2_neg find v(outp2) at=46.5n
meas tran ready3_pos trig v(fire3) val=$half rise=1 targ v(rdy3) val=$half rise=1
meas tran ready3_neg trig v(fire3) val=$half rise=2 targ v(rdy3) val=$half rise=2
meas tran outp3_pos find v(outp3) at=21.5n
meas tran outp3_neg find v(outp3) at=46.5n
meas tran ready4_pos trig v(fire4) val=$half rise=1 targ v(rdy4) val=$half rise=1
meas tran ready4_neg trig v(fire4) val=$half rise=2 targ v(rdy4) val=$half rise=2
meas tran outp4_pos find v(outp4) at=21.5n
meas tran outp4_neg find v(outp4) at=46.5n
meas tran ready5_pos trig v(fire5) val=$half rise=1 targ v(rdy5) val=$half rise=1
meas tran ready5_neg trig v(fire5) val=$half rise=2 targ v(rdy5) val=$half rise=2
meas tran outp5_pos find v(outp5) at=21.5n
meas tran outp5_neg find v(outp5) at=46.5n
meas tran ready6_pos trig v(fire6) val=$half rise=1 targ v(rdy6) val=$half rise=1
meas tran ready6_neg trig v(fire6) val=$half rise=2 targ v(rdy6) val=$half rise=2
meas tran outp6_pos find v(outp6) at=21.5n
meas tran outp6_neg find v(outp6) at=46.5n
let worst = 0
let wrong = 0
let worst = (ready1_pos gt worst) * ready1_pos + (ready1_pos le worst) * worst
let worst = (ready1_neg gt worst) * ready1_neg + (ready1_neg le worst) * worst
let wrong = wrong + (outp1_pos lt $half) + (outp1_neg gt $half)
let worst = (ready2_pos gt worst) * ready2_pos + (ready2_pos le worst) * worst
let worst = (ready2_neg gt worst) * ready2_neg + (ready2_neg le worst) * worst
let wrong = wrong + (outp2_pos lt $half) + (outp2_neg gt $half)
let worst = (ready3_pos gt worst) * ready3_pos + (ready3_pos le worst) * worst
let worst = (ready3_neg gt worst) * ready3_neg + (ready3_neg le worst) * worst
let wrong = wrong + (outp3_pos lt $half) + (outp3_neg gt $half)
let worst = (ready4_pos gt worst) * ready4_pos + (ready4_pos le worst) * worst
let worst = (ready4_neg gt worst) * ready4_neg + (ready4_neg le worst) * worst
let wrong = wrong + (outp4_pos lt $half) + (outp4_neg gt $half)
let worst = (ready5_pos gt worst) * ready5_pos + (ready5_pos le worst) * worst
let worst = (ready5_neg gt worst) * ready5_neg + (ready5_neg le worst) * worst
let wrong = wrong + (outp5_pos lt $half) + (outp5_neg gt $half)
let worst = (ready6_pos gt worst) * ready6_pos + (ready6_pos le worst) * worst
let worst = (ready6_neg gt worst) * ready6_neg + (ready6_neg le worst) * worst
let wrong = wrong + (outp6_pos lt $half) + (outp6_neg gt $half)
let worst_ns = worst * 1e9
echo "decision_ready_zero_ns = $&worst_ns"
echo "wrong_decisions_zero = $&wrong"
let total_wrong = total_wrong + wrong
let slowest = (worst_ns gt slowest) * worst_ns + (worst_ns le slowest) * slowest
meas tran fire1_at when v(fire1)=$half rise=1
meas tran plate_p1 find v(plate_p) at=$&fire1_at
meas tran plate_n1 find v(plate_n) at=$&fire1_at
let rise_mv = ((plate_p1 + plate_n1) / 2 - vcmt_level) * 1e3
echo "common_mode_rise1_mv = $&rise_mv"
meas tran fire2_at when v(fire2)=$half rise=1
meas tran plate_p2 find v(plate_p) at=$&fire2_at
meas tran plate_n2 find v(plate_n) at=$&fire2_at
let rise_mv = ((plate_p2 + plate_n2) / 2 - vcmt_level) * 1e3
echo "common_mode_rise2_mv = $&rise_mv"
meas tran fire3_at when v(fire3)=$half rise=1
meas tran plate_p3 find v(plate_p) at=$&fire3_at
meas tran plate_n3 find v(plate_n) at=$&fire3_at
let rise_mv = ((plate_p3 + plate_n3) / 2 - vcmt_level) * 1e3
echo "common_mode_rise3_mv = $&rise_mv"
meas tran fire4_at when v(fire4)=$half rise=1
meas tran plate_p4 find v(plate_p) at=$&fire4_at
meas tran plate_n4 find v(plate_n) at=$&fire4_at
let rise_mv = ((plate_p4 + plate_n4) / 2 - vcmt_level) * 1e3
echo "common_mode_rise4_mv = $&rise_mv"
meas tran fire5_at when v(fire5)=$half rise=1
meas tran plate_p5 find v(plate_p) at=$&fire5_at
meas tran plate_n5 find v(plate_n) at=$&fire5_at
let rise_mv = ((plate_p5 + plate_n5) / 2 - vcmt_level) * 1e3
echo "common_mode_rise5_mv = $&rise_mv"
meas tran fire6_at when v(fire6)=$half rise=1
meas tran plate_p6 find v(plate_p) at=$&fire6_at
meas tran plate_n6 find v(plate_n) at=$&fire6_at
let rise_mv = ((plate_p6 + plate_n6) / 2 - vcmt_level) * 1e3
echo "common_mode_rise6_mv = $&rise_mv"

* coarse +15 and -15 on every comparator
* Each slice's trip point is found first by bisection over single conversions with the plates
* at vcmt and every comparator firing in order. The final pair then sits at +-4 mV around it.

alterparam coarse_on = 1
alterparam coarse_sign = 0
alterparam vhalf = 0
set low1 = -0.0768
set high1 = 0.0768
set low2 = -0.0768
set high2 = 0.0768
set low3 = -0.0768
set high3 = 0.0768
set low4 = -0.0768
set high4 = 0.0768
set low5 = -0.0768
set high5 = 0.0768
set low6 = -0.0768
set high6 = 0.0768
repeat 8
  let middle = ($low1 + $high1) / 2
  set middle1 = "$&middle"
  alterparam offset1 = $middle1
  let middle = ($low2 + $high2) / 2
  set middle2 = "$&middle"
  alterparam offset2 = $middle2
  let middle = ($low3 + $high3) / 2
  set middle3 = "$&middle"
  alterparam offset3 = $middle3
  let middle = ($low4 + $high4) / 2
  set middle4 = "$&middle"
  alterparam offset4 = $middle4
  let middle = ($low5 + $high5) / 2
  set middle5 = "$&middle"
  alterparam offset5 = $middle5
  let middle = ($low6 + $high6) / 2
  set middle6 = "$&middle"
  alterparam offset6 = $middle6
  reset
  tran 100p 21.6n
  meas tran decision1 find v(outp1) at=21.5n
  if decision1 gt $half
    set high1 = $middle1
  else
    set low1 = $middle1
  end
  meas tran decision2 find v(outp2) at=21.5n
  if decision2 gt $half
    set high2 = $middle2
  else
    set low2 = $middle2
  end
  meas tran decision3 find v(outp3) at=21.5n
  if decision3 gt $half
    set high3 = $middle3
  else
    set low3 = $middle3
  end
  meas tran decision4 find v(outp4) at=21.5n
  if decision4 gt $half
    set high4 = $middle4
  else
    set low4 = $middle4
  end
  meas tran decision5 find v(outp5) at=21.5n
  if decision5 gt $half
    set high5 = $middle5
  else
    set low5 = $middle5
  end
  meas tran decision6 find v(outp6) at=21.5n
  if decision6 gt $half
    set high6 = $middle6
  else
    set low6 = $middle6
  end
end
let trip = ($low1 + $high1) / 2
set trip1 = "$&trip"
let trip_mv = trip * 1e3
echo "trip1_coarse_pos_mv = $&trip_mv"
let clipped = (abs($low1) gt 0.076) + (abs($high1) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset1 = $trip1
let trip = ($low2 + $high2) / 2
set trip2 = "$&trip"
let trip_mv = trip * 1e3
echo "trip2_coarse_pos_mv = $&trip_mv"
let clipped = (abs($low2) gt 0.076) + (abs($high2) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset2 = $trip2
let trip = ($low3 + $high3) / 2
set trip3 = "$&trip"
let trip_mv = trip * 1e3
echo "trip3_coarse_pos_mv = $&trip_mv"
let clipped = (abs($low3) gt 0.076) + (abs($high3) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset3 = $trip3
let trip = ($low4 + $high4) / 2
set trip4 = "$&trip"
let trip_mv = trip * 1e3
echo "trip4_coarse_pos_mv = $&trip_mv"
let clipped = (abs($low4) gt 0.076) + (abs($high4) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset4 = $trip4
let trip = ($low5 + $high5) / 2
set trip5 = "$&trip"
let trip_mv = trip * 1e3
echo "trip5_coarse_pos_mv = $&trip_mv"
let clipped = (abs($low5) gt 0.076) + (abs($high5) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset5 = $trip5
let trip = ($low6 + $high6) / 2
set trip6 = "$&trip"
let trip_mv = trip * 1e3
echo "trip6_coarse_pos_mv = $&trip_mv"
let clipped = (abs($low6) gt 0.076) + (abs($high6) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset6 = $trip6
alterparam vhalf = 0.004
reset
tran 50p 47n
meas tran ready1_pos trig v(fire1) val=$half rise=1 targ v(rdy1) val=$half rise=1
meas tran ready1_neg trig v(fire1) val=$half rise=2 targ v(rdy1) val=$half rise=2
meas tran outp1_pos find v(outp1) at=21.5n
meas tran outp1_neg find v(outp1) at=46.5n
meas tran ready2_pos trig v(fire2) val=$half rise=1 targ v(rdy2) val=$half rise=1
meas tran ready2_neg trig v(fire2) val=$half rise=2 targ v(rdy2) val=$half rise=2
meas tran outp2_pos find v(outp2) at=21.5n
meas tran outp2_neg find v(outp2) at=46.5n
meas tran ready3_pos trig v(fire3) val=$half rise=1 targ v(rdy3) val=$half rise=1
meas tran ready3_neg trig v(fire3) val=$half rise=2 targ v(rdy3) val=$half rise=2
meas tran outp3_pos find v(outp3) at=21.5n
meas tran outp3_neg find v(outp3) at=46.5n
meas tran ready4_pos trig v(fire4) val=$half rise=1 targ v(rdy4) val=$half rise=1
meas tran ready4_neg trig v(fire4) val=$half rise=2 targ v(rdy4) val=$half rise=2
meas tran outp4_pos find v(outp4) at=21.5n
meas tran outp4_neg find v(outp4) at=46.5n
meas tran ready5_pos trig v(fire5) val=$half rise=1 targ v(rdy5) val=$half rise=1
meas tran ready5_neg trig v(fire5) val=$half rise=2 targ v(rdy5) val=$half rise=2
meas tran outp5_pos find v(outp5) at=21.5n
meas tran outp5_neg find v(outp5) at=46.5n
meas tran ready6_pos trig v(fire6) val=$half rise=1 targ v(rdy6) val=$half rise=1
meas tran ready6_neg trig v(fire6) val=$half rise=2 targ v(rdy6) val=$half rise=2
meas tran outp6_pos find v(outp6) at=21.5n
meas tran outp6_neg find v(outp6) at=46.5n
let worst = 0
let wrong = 0
let worst = (ready1_pos gt worst) * ready1_pos + (ready1_pos le worst) * worst
let worst = (ready1_neg gt worst) * ready1_neg + (ready1_neg le worst) * worst
let wrong = wrong + (outp1_pos lt $half) + (outp1_neg gt $half)
let worst = (ready2_pos gt worst) * ready2_pos + (ready2_pos le worst) * worst
let worst = (ready2_neg gt worst) * ready2_neg + (ready2_neg le worst) * worst
let wrong = wrong + (outp2_pos lt $half) + (outp2_neg gt $half)
let worst = (ready3_pos gt worst) * ready3_pos + (ready3_pos le worst) * worst
let worst = (ready3_neg gt worst) * ready3_neg + (ready3_neg le worst) * worst
let wrong = wrong + (outp3_pos lt $half) + (outp3_neg gt $half)
let worst = (ready4_pos gt worst) * ready4_pos + (ready4_pos le worst) * worst
let worst = (ready4_neg gt worst) * ready4_neg + (ready4_neg le worst) * worst
let wrong = wrong + (outp4_pos lt $half) + (outp4_neg gt $half)
let worst = (ready5_pos gt worst) * ready5_pos + (ready5_pos le worst) * worst
let worst = (ready5_neg gt worst) * ready5_neg + (ready5_neg le worst) * worst
let wrong = wrong + (outp5_pos lt $half) + (outp5_neg gt $half)
let worst = (ready6_pos gt worst) * ready6_pos + (ready6_pos le worst) * worst
let worst = (ready6_neg gt worst) * ready6_neg + (ready6_neg le worst) * worst
let wrong = wrong + (outp6_pos lt $half) + (outp6_neg gt $half)
let worst_ns = worst * 1e9
echo "decision_ready_coarse_pos_ns = $&worst_ns"
echo "wrong_decisions_coarse_pos = $&wrong"
let total_wrong = total_wrong + wrong
let slowest = (worst_ns gt slowest) * worst_ns + (worst_ns le slowest) * slowest

alterparam coarse_on = 1
alterparam coarse_sign = 1
alterparam vhalf = 0
set low1 = -0.0768
set high1 = 0.0768
set low2 = -0.0768
set high2 = 0.0768
set low3 = -0.0768
set high3 = 0.0768
set low4 = -0.0768
set high4 = 0.0768
set low5 = -0.0768
set high5 = 0.0768
set low6 = -0.0768
set high6 = 0.0768
repeat 8
  let middle = ($low1 + $high1) / 2
  set middle1 = "$&middle"
  alterparam offset1 = $middle1
  let middle = ($low2 + $high2) / 2
  set middle2 = "$&middle"
  alterparam offset2 = $middle2
  let middle = ($low3 + $high3) / 2
  set middle3 = "$&middle"
  alterparam offset3 = $middle3
  let middle = ($low4 + $high4) / 2
  set middle4 = "$&middle"
  alterparam offset4 = $middle4
  let middle = ($low5 + $high5) / 2
  set middle5 = "$&middle"
  alterparam offset5 = $middle5
  let middle = ($low6 + $high6) / 2
  set middle6 = "$&middle"
  alterparam offset6 = $middle6
  reset
  tran 100p 21.6n
  meas tran decision1 find v(outp1) at=21.5n
  if decision1 gt $half
    set high1 = $middle1
  else
    set low1 = $middle1
  end
  meas tran decision2 find v(outp2) at=21.5n
  if decision2 gt $half
    set high2 = $middle2
  else
    set low2 = $middle2
  end
  meas tran decision3 find v(outp3) at=21.5n
  if decision3 gt $half
    set high3 = $middle3
  else
    set low3 = $middle3
  end
  meas tran decision4 find v(outp4) at=21.5n
  if decision4 gt $half
    set high4 = $middle4
  else
    set low4 = $middle4
  end
  meas tran decision5 find v(outp5) at=21.5n
  if decision5 gt $half
    set high5 = $middle5
  else
    set low5 = $middle5
  end
  meas tran decision6 find v(outp6) at=21.5n
  if decision6 gt $half
    set high6 = $middle6
  else
    set low6 = $middle6
  end
end
let trip = ($low1 + $high1) / 2
set trip1 = "$&trip"
let trip_mv = trip * 1e3
echo "trip1_coarse_neg_mv = $&trip_mv"
let clipped = (abs($low1) gt 0.076) + (abs($high1) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset1 = $trip1
let trip = ($low2 + $high2) / 2
set trip2 = "$&trip"
let trip_mv = trip * 1e3
echo "trip2_coarse_neg_mv = $&trip_mv"
let clipped = (abs($low2) gt 0.076) + (abs($high2) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset2 = $trip2
let trip = ($low3 + $high3) / 2
set trip3 = "$&trip"
let trip_mv = trip * 1e3
echo "trip3_coarse_neg_mv = $&trip_mv"
let clipped = (abs($low3) gt 0.076) + (abs($high3) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset3 = $trip3
let trip = ($low4 + $high4) / 2
set trip4 = "$&trip"
let trip_mv = trip * 1e3
echo "trip4_coarse_neg_mv = $&trip_mv"
let clipped = (abs($low4) gt 0.076) + (abs($high4) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset4 = $trip4
let trip = ($low5 + $high5) / 2
set trip5 = "$&trip"
let trip_mv = trip * 1e3
echo "trip5_coarse_neg_mv = $&trip_mv"
let clipped = (abs($low5) gt 0.076) + (abs($high5) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset5 = $trip5
let trip = ($low6 + $high6) / 2
set trip6 = "$&trip"
let trip_mv = trip * 1e3
echo "trip6_coarse_neg_mv = $&trip_mv"
let clipped = (abs($low6) gt 0.076) + (abs($high6) gt 0.076)
let total_wrong = total_wrong + 100 * clipped
alterparam offset6 = $trip6
alterparam vhalf = 0.004
reset
tran 50p 47n
meas tran ready1_pos trig v(fire1) val=$half rise=1 targ v(rdy1) val=$half rise=1
meas tran ready1_neg trig v(fire1) val=$half rise=2 targ v(rdy1) val=$half rise=2
meas tran outp1_pos find v(outp1) at=21.5n
meas tran outp1_neg find v(outp1) at=46.5n
meas tran ready2_pos trig v(fire2) val=$half rise=1 targ v(rdy2) val=$half rise=1
meas tran ready2_neg trig v(fire2) val=$half rise=2 targ v(rdy2) val=$half rise=2
meas tran outp2_pos find v(outp2) at=21.5n
meas tran outp2_neg find v(outp2) at=46.5n
meas tran ready3_pos trig v(fire3) val=$half rise=1 targ v(rdy3) val=$half rise=1
meas tran ready3_neg trig v(fire3) val=$half rise=2 targ v(rdy3) val=$half rise=2
meas tran outp3_pos find v(outp3) at=21.5n
meas tran outp3_neg find v(outp3) at=46.5n
meas tran ready4_pos trig v(fire4) val=$half rise=1 targ v(rdy4) val=$half rise=1
meas tran ready4_neg trig v(fire4) val=$half rise=2 targ v(rdy4) val=$half rise=2
meas tran outp4_pos find v(outp4) at=21.5n
meas tran outp4_neg find v(outp4) at=46.5n
meas tran ready5_pos trig v(fire5) val=$half rise=1 targ v(rdy5) val=$half rise=1
meas tran ready5_neg trig v(fire5) val=$half rise=2 targ v(rdy5) val=$half rise=2
meas tran outp5_pos find v(outp5) at=21.5n
meas tran outp5_neg find v(outp5) at=46.5n
meas tran ready6_pos trig v(fire6) val=$half rise=1 targ v(rdy6) val=$half rise=1
meas tran ready6_neg trig v(fire6) val=$half rise=2 targ v(rdy6) val=$half rise=2
meas tran outp6_pos find v(outp6) at=21.5n
meas tran outp6_neg find v(outp6) at=46.5n
let worst = 0
let wrong = 0
let worst = (ready1_pos gt worst) * ready1_pos + (ready1_pos le worst) * worst
let worst = (ready1_neg gt worst) * ready1_neg + (ready1_neg le worst) * worst
let wrong = wrong + (outp1_pos lt $half) + (outp1_neg gt $half)
let worst = (ready2_pos gt worst) * ready2_pos + (ready2_pos le worst) * worst
let worst = (ready2_neg gt worst) * ready2_neg + (ready2_neg le worst) * worst
let wrong = wrong + (outp2_pos lt $half) + (outp2_neg gt $half)
let worst = (ready3_pos gt worst) * ready3_pos + (ready3_pos le worst) * worst
let worst = (ready3_neg gt worst) * ready3_neg + (ready3_neg le worst) * worst
let wrong = wrong + (outp3_pos lt $half) + (outp3_neg gt $half)
let worst = (ready4_pos gt worst) * ready4_pos + (ready4_pos le worst) * worst
let worst = (ready4_neg gt worst) * ready4_neg + (ready4_neg le worst) * worst
let wrong = wrong + (outp4_pos lt $half) + (outp4_neg gt $half)
let worst = (ready5_pos gt worst) * ready5_pos + (ready5_pos le worst) * worst
let worst = (ready5_neg gt worst) * ready5_neg + (ready5_neg le worst) * worst
let wrong = wrong + (outp5_pos lt $half) + (outp5_neg gt $half)
let worst = (ready6_pos gt worst) * ready6_pos + (ready6_pos le worst) * worst
let worst = (ready6_neg gt worst) * ready6_neg + (ready6_neg le worst) * worst
let wrong = wrong + (outp6_pos lt $half) + (outp6_neg gt $half)
let worst_ns = worst * 1e9
echo "decision_ready_coarse_neg_ns = $&worst_ns"
echo "wrong_decisions_coarse_neg = $&wrong"
let total_wrong = total_wrong + wrong
let slowest = (worst_ns gt slowest) * worst_ns + (worst_ns le slowest) * slowest

* worst of the three cases
echo "decision_ready_ns = $&slowest"
echo "wrong_decisions = $&total_wrong"
.endc
.end
