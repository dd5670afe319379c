* caitrimsar well step bench: six wells stepped together from vdd to tap 12 while the comparators fire

* 40 MHz decisions; the code changes on a rising clock edge as cal_ctrl changes it, and the
* wells are read on later rising edges, 19 ns after the last decision kick. The early read is at
* the end of the three default settling cycles.
.param tper=25n
.param tstep={4*tper+1n}
.param tstop={tstep+12*tper+1n}
.csparam tstep={tstep}
.csparam tper={tper}
.csparam tstop={tstop}
.csparam supply_level={vdd}

* The supply net is not called vdd, because ngspice substitutes .param vdd into a node name
* past the 100th node of a subcircuit call, which the bank's supply is.
vsupply supply 0 {vdd}
vdigital vdig 0 {vdd}
vstring string_supply 0 {vdd}

* clock and firing through a kit inverter
vclock clk 0 pulse(0 {vdd} 1n 100p 100p {0.25*tper-100p} {tper})
xfire clk 0 0 vdig vdig fire sky130_fd_sc_hd__inv_2

* inputs shorted at vcmt through 50 ohm
vcmt_source cmt_s 0 0.35
rinp cmt_s inputs 50

* coarse code 0 to +12 on every slice at the step, through kit inverters
vcodeb codeb 0 pwl(0 {vdd} {tstep} {vdd} {tstep+100p} 0)
xcode codeb 0 0 vdig vdig code sky130_fd_sc_hd__inv_2
vpdb pdb 0 {vdd}
xpowerdown pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1

xdut inputs inputs inputs inputs inputs inputs inputs inputs inputs inputs inputs inputs
+ fire fire fire fire fire fire pd
+ 0 0 code code 0 0 0 0 0 0 0 0 code code 0 0 0 0 0 0 0 0 code code 0 0 0 0 0 0 0 0 code code 0 0 0 0 0 0 0 0 code code 0 0 0 0 0 0 0 0 code code 0 0 0 0 0 0
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ outp1 outn1 rdy1 outp2 outn2 rdy2 outp3 outn3 rdy3 outp4 outn4 rdy4 outp5 outn5 rdy5 outp6 outn6 rdy6 supply 0 bank
xstring pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 string_supply 0 trim_string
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
save v(tap12) i(vstring) v(xdut.x1.wellp) v(xdut.x2.wellp) v(xdut.x3.wellp) v(xdut.x4.wellp) v(xdut.x5.wellp) v(xdut.x6.wellp)
tran 100p $&tstop
let settled_at = tstep + 11 * tper - 100p
let early_at = tstep + 3 * tper - 100p
let worst = 0
let fewest = 100
meas tran start1 find v(xdut.x1.wellp) at=$&tstep
meas tran early1 find v(xdut.x1.wellp) at=$&early_at
meas tran final1 find v(xdut.x1.wellp) at=$&settled_at
let error1 = abs(early1 - final1)
let count1 = ln(abs(start1 - final1) / error1)
let worst = (error1 gt worst) * error1 + (error1 le worst) * worst
let fewest = (count1 lt fewest) * count1 + (count1 ge fewest) * fewest
meas tran start2 find v(xdut.x2.wellp) at=$&tstep
meas tran early2 find v(xdut.x2.wellp) at=$&early_at
meas tran final2 find v(xdut.x2.wellp) at=$&settled_at
let error2 = abs(early2 - final2)
let count2 = ln(abs(start2 - final2) / error2)
let worst = (error2 gt worst) * error2 + (error2 le worst) * worst
let fewest = (count2 lt fewest) * count2 + (count2 ge fewest) * fewest
meas tran start3 find v(xdut.x3.wellp) at=$&tstep
meas tran early3 find v(xdut.x3.wellp) at=$&early_at
meas tran final3 find v(xdut.x3.wellp) at=$&settled_at
let error3 = abs(early3 - final3)
let count3 = ln(abs(start3 - final3) / error3)
let worst = (error3 gt worst) * error3 + (error3 le worst) * worst
let fewest = (count3 lt fewest) * count3 + (count3 ge fewest) * fewest
meas tran start4 find v(xdut.x4.wellp) at=$&tstep
meas tran early4 find v(xdut.x4.wellp) at=$&early_at
meas tran final4 find v(xdut.x4.wellp) at=$&settled_at
let error4 = abs(early4 - final4)
let count4 = ln(abs(start4 - final4) / error4)
let worst = (error4 gt worst) * error4 + (error4 le worst) * worst
let fewest = (count4 lt fewest) * count4 + (count4 ge fewest) * fewest
meas tran start5 find v(xdut.x5.wellp) at=$&tstep
meas tran early5 find v(xdut.x5.wellp) at=$&early_at
meas tran final5 find v(xdut.x5.wellp) at=$&settled_at
let error5 = abs(early5 - final5)
let count5 = ln(abs(start5 - final5) / error5)
let worst = (error5 gt worst) * error5 + (error5 le worst) * worst
let fewest = (count5 lt fewest) * count5 + (count5 ge fewest) * fewest
meas tran start6 find v(xdut.x6.wellp) at=$&tstep
meas tran early6 find v(xdut.x6.wellp) at=$&early_at
meas tran final6 find v(xdut.x6.wellp) at=$&settled_at
let error6 = abs(early6 - final6)
let count6 = ln(abs(start6 - final6) / error6)
let worst = (error6 gt worst) * error6 + (error6 le worst) * worst
let fewest = (count6 lt fewest) * count6 + (count6 ge fewest) * fewest
let step_mv = abs(start1 - final1) * 1e3
let worst_mv = worst * 1e3
echo "well_step_mv = $&step_mv"
echo "well_error_75ns_mv = $&worst_mv"
echo "well_time_constants = $&fewest"
meas tran string_current avg i(vstring) from=$&settled_at to=$&tstop
let string_uw = -string_current * supply_level * 1e6
echo "string_power_uw = $&string_uw"
.endc
.end
