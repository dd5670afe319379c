* caitrimsar standby bench: power-down current with the trim codes held at a set pattern

.include $ROOT/spice/adc_core.spice

.param fclk=40e6
.param tper={1/fclk}
.param tsettle=300n
.param twindow=100n
.param tstop={tsettle+twindow}
.csparam tsettle={tsettle}
.csparam tstop={tstop}

* trim pattern: 1 sets every bit, 2 alternates the bits from one slice to the next
.param pattern=1


* supplies, references and common modes through 50 ohm
vsampler_supply sampler_supply 0 {vdd}
vbank_supply bank_supply 0 {vdd}
vchain_supply chain_supply 0 {vdd}
vstring_supply string_supply 0 {vdd}
vdigital vdig 0 {vdd}
vrefp_source refp_s 0 0.55
vrefn_source refn_s 0 0.05
vcm_source cm_s 0 0.30
vcmt_source cmt_s 0 0.35
rrefp refp_s vrefp 50
rrefn refn_s vrefn 50
rcm cm_s vcm 50
rcmt cmt_s vcmt 50
rinp cm_s vinp 50
rinn cm_s vinn 50

* the clock keeps running in power-down
vclock clkb 0 pulse({vdd} 0 1n 100p 100p {0.25*tper-100p} {tper})
xclock clkb 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* pd and cal from kit inverters, pd asserted from the start
vpowerdown pdb 0 0
xpowerdown pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1
vcalibrate calb 0 {vdd}
xcal calb 0 0 vdig vdig cal sky130_fd_sc_hd__inv_1

* trim codes from kit inverters, one driver a slice
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
.param code_odd={pattern == 1 ? 1023 : 682}
.param code_even={pattern == 1 ? 1023 : 341}

.subckt trim_driver t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vdig code=0
vb0 b0 0 {vdd*(1 - bit(code, 0))}
vb1 b1 0 {vdd*(1 - bit(code, 1))}
vb2 b2 0 {vdd*(1 - bit(code, 2))}
vb3 b3 0 {vdd*(1 - bit(code, 3))}
vb4 b4 0 {vdd*(1 - bit(code, 4))}
vb5 b5 0 {vdd*(1 - bit(code, 5))}
vb6 b6 0 {vdd*(1 - bit(code, 6))}
vb7 b7 0 {vdd*(1 - bit(code, 7))}
vb8 b8 0 {vdd*(1 - bit(code, 8))}
vb9 b9 0 {vdd*(1 - bit(code, 9))}
x0 b0 0 0 vdig vdig t0 sky130_fd_sc_hd__inv_1
x1 b1 0 0 vdig vdig t1 sky130_fd_sc_hd__inv_1
x2 b2 0 0 vdig vdig t2 sky130_fd_sc_hd__inv_1
x3 b3 0 0 vdig vdig t3 sky130_fd_sc_hd__inv_1
x4 b4 0 0 vdig vdig t4 sky130_fd_sc_hd__inv_1
x5 b5 0 0 vdig vdig t5 sky130_fd_sc_hd__inv_1
x6 b6 0 0 vdig vdig t6 sky130_fd_sc_hd__inv_1
x7 b7 0 0 vdig vdig t7 sky130_fd_sc_hd__inv_1
x8 b8 0 0 vdig vdig t8 sky130_fd_sc_hd__inv_1
x9 b9 0 0 vdig vdig t9 sky130_fd_sc_hd__inv_1
.ends trim_driver

xtrims1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 vdig trim_driver code={code_odd}
xtrims2 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 vdig trim_driver code={code_even}
xtrims3 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 vdig trim_driver code={code_odd}
xtrims4 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 vdig trim_driver code={code_even}
xtrims5 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 vdig trim_driver code={code_odd}
xtrims6 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 vdig trim_driver code={code_even}

* the converter
xdut vinp vinn vrefp vrefn vcm vcmt clk pd cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ d5 d4 d3 d2 d1 d0 done sampler_supply bank_supply chain_supply string_supply 0 adc_core

* outputs load kit inverters
xload5 d5 0 0 vdig vdig nc5 sky130_fd_sc_hd__inv_1
xload4 d4 0 0 vdig vdig nc4 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vdig vdig nc3 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vdig vdig nc2 sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vdig vdig nc1 sky130_fd_sc_hd__inv_1
xload0 d0 0 0 vdig vdig nc0 sky130_fd_sc_hd__inv_1
xloaddone done 0 0 vdig vdig ncdone sky130_fd_sc_hd__inv_1

.control
save i(vsampler_supply) i(vbank_supply) i(vchain_supply) i(vstring_supply) i(vrefp_source) i(vrefn_source) i(vcm_source) i(vcmt_source)
tran 1n $&tstop

* current over the last 100 ns, every source apart
meas tran pd_sampler_a avg i(vsampler_supply) from=$&tsettle to=$&tstop
meas tran pd_bank_a avg i(vbank_supply) from=$&tsettle to=$&tstop
meas tran pd_chain_a avg i(vchain_supply) from=$&tsettle to=$&tstop
meas tran pd_string_a avg i(vstring_supply) from=$&tsettle to=$&tstop
meas tran pd_refp_a avg i(vrefp_source) from=$&tsettle to=$&tstop
meas tran pd_refn_a avg i(vrefn_source) from=$&tsettle to=$&tstop
meas tran pd_cm_a avg i(vcm_source) from=$&tsettle to=$&tstop
meas tran pd_cmt_a avg i(vcmt_source) from=$&tsettle to=$&tstop
let pd_vdd_ua = abs(pd_sampler_a + pd_bank_a + pd_chain_a + pd_string_a)*1e6
let pd_refp_ua = abs(pd_refp_a)*1e6
let pd_refn_ua = abs(pd_refn_a)*1e6
let pd_cm_ua = abs(pd_cm_a)*1e6
let pd_cmt_ua = abs(pd_cmt_a)*1e6
let pd_current = pd_vdd_ua + pd_refp_ua + pd_refn_ua + pd_cm_ua + pd_cmt_ua
echo "pd_supply_ua = $&pd_vdd_ua"
echo "pd_vrefp_ua = $&pd_refp_ua"
echo "pd_vrefn_ua = $&pd_refn_ua"
echo "pd_vcm_ua = $&pd_cm_ua"
echo "pd_vcmt_ua = $&pd_cmt_ua"
echo "pd_current_ua = $&pd_current"
.endc
.end
