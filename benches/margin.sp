* caitrimsar margin bench: forced trim codes, levels a quarter LSB from transitions, power-down and wake-up

.include $ROOT/spice/adc_core.spice

* trim codes, signed coarse and fine per comparator
* Comparators 1 and 2 sit at the ends of the coarse range, of both signs, and every level
* below leaves them a residue of at least 7 LSB (109 mV) at the input, well past the
* 55 mV or so that such a code adds. Comparators 3 to 6 keep the codes that calibration
* finds without mismatch (zero), since their residues here are 1 to 3 LSB.
.param coarse1=15 coarse2=-15 coarse3=0 coarse4=0 coarse5=0 coarse6=0
.param fine1=0 fine2=0 fine3=0 fine4=0 fine5=0 fine6=0
.func bit(code, weight) {floor(abs(code)/weight) - 2*floor(abs(code)/(2*weight))}
.func negative(code) {floor((1 - sgn(code))/2)}

* solver and time-step control, as in the convert bench
.option klu
* 1 TOhm from every node to ground, as in the convert bench, where KLU stalled without it
.option rshunt=1e12
.param steptol=1
.csparam steptol={steptol}

* timeline in clock cycles
.param tper={1/fclk}
.param tedge=1n
.param nsettle=1
.param nlevels=8
.param nbefore=2
.param npd=4
.param nwake=8
.param tlevels={nsettle*tper}
.param tdown={(nsettle+nlevels+nbefore)*tper+tedge+0.5*tper}
.param trelease={tdown+npd*tper}
.param tstop={(nsettle+nlevels+nbefore+npd+nwake+1)*tper+tedge+2n}
.param lsb={1/64}
.csparam tlevels={tlevels}
.csparam trelease={trelease}
.csparam tstop={tstop}

* supplies, references and common modes through 50 ohm
* one supply a block, each at vdd
* No supply net is called vdd, because ngspice substitutes .param vdd into a node name past
* the 100th node of a subcircuit call, which the bank's supply is.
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

* a quarter LSB either side of transitions decided by comparator 5 (codes 58 and 6) and
* comparator 6 (codes 39 and 25), alternating between halves of the range, then the
* wake-up level at the centre of code 58
.param v0={(58+0.25-32)*lsb} v1={(6-0.25-32)*lsb} v2={(39+0.25-32)*lsb} v3={(25-0.25-32)*lsb}
.param v4={(58-0.25-32)*lsb} v5={(6+0.25-32)*lsb} v6={(39-0.25-32)*lsb} v7={(25+0.25-32)*lsb}
.param vwake={(58-31.5)*lsb}
.param tstep0={tlevels-tper+tedge+0.5*tper}
vin_source vin 0 pwl(0 0 {tstep0} 0
+ {tstep0+0*tper+0.2n} {v0} {tstep0+1*tper} {v0}
+ {tstep0+1*tper+0.2n} {v1} {tstep0+2*tper} {v1}
+ {tstep0+2*tper+0.2n} {v2} {tstep0+3*tper} {v2}
+ {tstep0+3*tper+0.2n} {v3} {tstep0+4*tper} {v3}
+ {tstep0+4*tper+0.2n} {v4} {tstep0+5*tper} {v4}
+ {tstep0+5*tper+0.2n} {v5} {tstep0+6*tper} {v5}
+ {tstep0+6*tper+0.2n} {v6} {tstep0+7*tper} {v6}
+ {tstep0+7*tper+0.2n} {v7} {tstep0+8*tper} {v7}
+ {tstep0+8*tper+0.2n} {vwake})
binp inp_s 0 v=0.30+0.5*v(vin)
binn inn_s 0 v=0.30-0.5*v(vin)
rinp inp_s vinp 50
rinn inn_s vinn 50

* clock through a kit inverter. The bench starts in track, with the clock high from
* t = 0, so that the top-plate switches hold both plates at vcmt for the operating point; with the
* plates floating, only gmin sets them, and the operating point failed at tt (failure note
* "Convert bench at tt: no operating point and a run past 93 CPU minutes"). The first falling
* edge is at tedge + duty*tper.
.include $ROOT/benches/clock.inc
xclock clkb 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* power-down for npd cycles after the levels, long enough for the gated rail to collapse
vpowerdown pdb 0 pwl(0 {vdd} {tdown} {vdd} {tdown+100p} 0 {trelease} 0 {trelease+100p} {vdd})
xpowerdown pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1
vcalibrate calb 0 {vdd}

* the converter
xdut vinp vinn vrefp vrefn vcm vcmt clk pd cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ d5 d4 d3 d2 d1 d0 done sampler_supply bank_supply chain_supply string_supply 0 adc_core

* outputs load 2.3 fF each, the input capacitance of a kit inv_1 (its Liberty at tt)
cload5 d5 0 2.3f
cload4 d4 0 2.3f
cload3 d3 0 2.3f
cload2 d2 0 2.3f
cload1 d1 0 2.3f
cload0 d0 0 2.3f
cloaddone done 0 2.3f

* trim bits, driven straight as the bridges of the convert bench drive them
vtrim0 trim0 0 {vdd*bit(coarse1,1)}
vtrim1 trim1 0 {vdd*bit(coarse1,2)}
vtrim2 trim2 0 {vdd*bit(coarse1,4)}
vtrim3 trim3 0 {vdd*bit(coarse1,8)}
vtrim4 trim4 0 {vdd*negative(coarse1)}
vtrim5 trim5 0 {vdd*bit(fine1,1)}
vtrim6 trim6 0 {vdd*bit(fine1,2)}
vtrim7 trim7 0 {vdd*bit(fine1,4)}
vtrim8 trim8 0 {vdd*bit(fine1,8)}
vtrim9 trim9 0 {vdd*negative(fine1)}
vtrim10 trim10 0 {vdd*bit(coarse2,1)}
vtrim11 trim11 0 {vdd*bit(coarse2,2)}
vtrim12 trim12 0 {vdd*bit(coarse2,4)}
vtrim13 trim13 0 {vdd*bit(coarse2,8)}
vtrim14 trim14 0 {vdd*negative(coarse2)}
vtrim15 trim15 0 {vdd*bit(fine2,1)}
vtrim16 trim16 0 {vdd*bit(fine2,2)}
vtrim17 trim17 0 {vdd*bit(fine2,4)}
vtrim18 trim18 0 {vdd*bit(fine2,8)}
vtrim19 trim19 0 {vdd*negative(fine2)}
vtrim20 trim20 0 {vdd*bit(coarse3,1)}
vtrim21 trim21 0 {vdd*bit(coarse3,2)}
vtrim22 trim22 0 {vdd*bit(coarse3,4)}
vtrim23 trim23 0 {vdd*bit(coarse3,8)}
vtrim24 trim24 0 {vdd*negative(coarse3)}
vtrim25 trim25 0 {vdd*bit(fine3,1)}
vtrim26 trim26 0 {vdd*bit(fine3,2)}
vtrim27 trim27 0 {vdd*bit(fine3,4)}
vtrim28 trim28 0 {vdd*bit(fine3,8)}
vtrim29 trim29 0 {vdd*negative(fine3)}
vtrim30 trim30 0 {vdd*bit(coarse4,1)}
vtrim31 trim31 0 {vdd*bit(coarse4,2)}
vtrim32 trim32 0 {vdd*bit(coarse4,4)}
vtrim33 trim33 0 {vdd*bit(coarse4,8)}
vtrim34 trim34 0 {vdd*negative(coarse4)}
vtrim35 trim35 0 {vdd*bit(fine4,1)}
vtrim36 trim36 0 {vdd*bit(fine4,2)}
vtrim37 trim37 0 {vdd*bit(fine4,4)}
vtrim38 trim38 0 {vdd*bit(fine4,8)}
vtrim39 trim39 0 {vdd*negative(fine4)}
vtrim40 trim40 0 {vdd*bit(coarse5,1)}
vtrim41 trim41 0 {vdd*bit(coarse5,2)}
vtrim42 trim42 0 {vdd*bit(coarse5,4)}
vtrim43 trim43 0 {vdd*bit(coarse5,8)}
vtrim44 trim44 0 {vdd*negative(coarse5)}
vtrim45 trim45 0 {vdd*bit(fine5,1)}
vtrim46 trim46 0 {vdd*bit(fine5,2)}
vtrim47 trim47 0 {vdd*bit(fine5,4)}
vtrim48 trim48 0 {vdd*bit(fine5,8)}
vtrim49 trim49 0 {vdd*negative(fine5)}
vtrim50 trim50 0 {vdd*bit(coarse6,1)}
vtrim51 trim51 0 {vdd*bit(coarse6,2)}
vtrim52 trim52 0 {vdd*bit(coarse6,4)}
vtrim53 trim53 0 {vdd*bit(coarse6,8)}
vtrim54 trim54 0 {vdd*negative(coarse6)}
vtrim55 trim55 0 {vdd*bit(fine6,1)}
vtrim56 trim56 0 {vdd*bit(fine6,2)}
vtrim57 trim57 0 {vdd*bit(fine6,4)}
vtrim58 trim58 0 {vdd*bit(fine6,8)}
vtrim59 trim59 0 {vdd*negative(fine6)}

* cal reaches the macro through a kit inverter. The sources above drive the trim bits straight: they
* change only between decisions, and the 60 kit inverters with the load inverters cost about a
* quarter of the run (a 250 ns stretch of this bench at tt took 285 CPU seconds with them, 217 without).
xcal calb 0 0 vdig vdig cal sky130_fd_sc_hd__inv_1

.control
save v(clk) v(pd) v(cal) v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xchain.vddg)
option trtol=$&steptol
tran 100p $&tstop
rusage all

* gated rail at the end of power-down
meas tran rail_pd_v find v(xdut.xchain.vddg) at=$&trelease
echo "rail_pd_v = $&rail_pd_v"

* waveforms for margin_post.py
let busy = 0*v(clk)
linearize v(clk) v(pd) v(cal) busy v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata margin_waves.txt v(clk) v(pd) v(cal) busy v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
