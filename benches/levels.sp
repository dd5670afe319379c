* caitrimsar margin bench: forced trim codes, levels a quarter LSB from the transitions of comparators 5 and 6

.include $ROOT/spice/adc_core.spice

* trim codes, signed coarse and fine per comparator
.param coarse1=0 coarse2=0 coarse3=0 coarse4=0 coarse5=0 coarse6=0
.param fine1=0 fine2=0 fine3=0 fine4=0 fine5=0 fine6=0
.param steptol=1
.param klu=0
.func bit(code, weight) {floor(abs(code)/weight) - 2*floor(abs(code)/(2*weight))}
.func negative(code) {floor((1 - sgn(code))/2)}

* timeline in clock cycles
.param tper={1/fclk}
.param tedge=1n
.param nsettle=2
.param nlevels=32
.param tlevels={nsettle*tper}
.param tstop={(nsettle+nlevels+1)*tper+tedge+2n}
.param lsb={1/64}
.csparam tlevels={tlevels}
.csparam tstop={tstop}
.csparam steptol={steptol}
.csparam klu={klu}
* supplies, references and common modes through 50 ohm
* The supply net is not called vdd, because ngspice substitutes .param vdd into a node name
* past the 100th node of a subcircuit call, which the bank's supply is.
vsupply supply 0 {vdd}
vdigital vdig 0 {vdd}
vrefp_source refp_s 0 0.55
vrefn_source refn_s 0 0.05
vcm_source cm_s 0 0.30
vcmt_source cmt_s 0 0.35
rrefp refp_s vrefp 50
rrefn refn_s vrefn 50
rcm cm_s vcm 50
rcmt cmt_s vcmt 50

* code centres first, then a quarter LSB either side of transitions decided by comparator 5
* (codes 58, 6, 38, 26) and comparator 6 (codes 35, 29, 59, 5), alternating between halves
.param v0={(2-31.5)*lsb} v1={(62-31.5)*lsb} v2={(6-31.5)*lsb} v3={(58-31.5)*lsb}
.param v4={(10-31.5)*lsb} v5={(54-31.5)*lsb} v6={(14-31.5)*lsb} v7={(50-31.5)*lsb}
.param v8={(18-31.5)*lsb} v9={(46-31.5)*lsb} v10={(22-31.5)*lsb} v11={(42-31.5)*lsb}
.param v12={(26-31.5)*lsb} v13={(38-31.5)*lsb} v14={(30-31.5)*lsb} v15={(34-31.5)*lsb}
.param v16={(58+0.25-32)*lsb} v17={(6-0.25-32)*lsb} v18={(38+0.25-32)*lsb} v19={(26-0.25-32)*lsb}
.param v20={(35+0.25-32)*lsb} v21={(29-0.25-32)*lsb} v22={(59+0.25-32)*lsb} v23={(5-0.25-32)*lsb}
.param v24={(58-0.25-32)*lsb} v25={(6+0.25-32)*lsb} v26={(38-0.25-32)*lsb} v27={(26+0.25-32)*lsb}
.param v28={(35-0.25-32)*lsb} v29={(29+0.25-32)*lsb} v30={(59-0.25-32)*lsb} v31={(5+0.25-32)*lsb}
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
+ {tstep0+8*tper+0.2n} {v8} {tstep0+9*tper} {v8}
+ {tstep0+9*tper+0.2n} {v9} {tstep0+10*tper} {v9}
+ {tstep0+10*tper+0.2n} {v10} {tstep0+11*tper} {v10}
+ {tstep0+11*tper+0.2n} {v11} {tstep0+12*tper} {v11}
+ {tstep0+12*tper+0.2n} {v12} {tstep0+13*tper} {v12}
+ {tstep0+13*tper+0.2n} {v13} {tstep0+14*tper} {v13}
+ {tstep0+14*tper+0.2n} {v14} {tstep0+15*tper} {v14}
+ {tstep0+15*tper+0.2n} {v15} {tstep0+16*tper} {v15}
+ {tstep0+16*tper+0.2n} {v16} {tstep0+17*tper} {v16}
+ {tstep0+17*tper+0.2n} {v17} {tstep0+18*tper} {v17}
+ {tstep0+18*tper+0.2n} {v18} {tstep0+19*tper} {v18}
+ {tstep0+19*tper+0.2n} {v19} {tstep0+20*tper} {v19}
+ {tstep0+20*tper+0.2n} {v20} {tstep0+21*tper} {v20}
+ {tstep0+21*tper+0.2n} {v21} {tstep0+22*tper} {v21}
+ {tstep0+22*tper+0.2n} {v22} {tstep0+23*tper} {v22}
+ {tstep0+23*tper+0.2n} {v23} {tstep0+24*tper} {v23}
+ {tstep0+24*tper+0.2n} {v24} {tstep0+25*tper} {v24}
+ {tstep0+25*tper+0.2n} {v25} {tstep0+26*tper} {v25}
+ {tstep0+26*tper+0.2n} {v26} {tstep0+27*tper} {v26}
+ {tstep0+27*tper+0.2n} {v27} {tstep0+28*tper} {v27}
+ {tstep0+28*tper+0.2n} {v28} {tstep0+29*tper} {v28}
+ {tstep0+29*tper+0.2n} {v29} {tstep0+30*tper} {v29}
+ {tstep0+30*tper+0.2n} {v30} {tstep0+31*tper} {v30}
+ {tstep0+31*tper+0.2n} {v31})
binp inp_s 0 v=0.30+0.5*v(vin)
binn inn_s 0 v=0.30-0.5*v(vin)
rinp inp_s vinp 50
rinn inn_s vinn 50

* clock, 25% high, through a kit inverter
vclock clkb 0 pulse({vdd} 0 {tedge} 100p 100p {0.25*tper-100p} {tper})
xclock clkb 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* awake and tracking the input, with trim codes from static sources
vpowerdown pdb 0 {vdd}
xpowerdown pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1
vcalibrate calb 0 {vdd}
* the converter
xdut vinp vinn vrefp vrefn vcm vcmt clk pd cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ d5 d4 d3 d2 d1 d0 done supply 0 adc_core

* outputs load kit inverters
xload5 d5 0 0 vdig vdig nc5 sky130_fd_sc_hd__inv_1
xload4 d4 0 0 vdig vdig nc4 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vdig vdig nc3 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vdig vdig nc2 sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vdig vdig nc1 sky130_fd_sc_hd__inv_1
xload0 d0 0 0 vdig vdig nc0 sky130_fd_sc_hd__inv_1
xloaddone done 0 0 vdig vdig ncdone sky130_fd_sc_hd__inv_1

* trim bits, inverted ahead of the kit inverters
vtrim0 trimb0 0 {vdd*(1-bit(coarse1,1))}
vtrim1 trimb1 0 {vdd*(1-bit(coarse1,2))}
vtrim2 trimb2 0 {vdd*(1-bit(coarse1,4))}
vtrim3 trimb3 0 {vdd*(1-bit(coarse1,8))}
vtrim4 trimb4 0 {vdd*(1-negative(coarse1))}
vtrim5 trimb5 0 {vdd*(1-bit(fine1,1))}
vtrim6 trimb6 0 {vdd*(1-bit(fine1,2))}
vtrim7 trimb7 0 {vdd*(1-bit(fine1,4))}
vtrim8 trimb8 0 {vdd*(1-bit(fine1,8))}
vtrim9 trimb9 0 {vdd*(1-negative(fine1))}
vtrim10 trimb10 0 {vdd*(1-bit(coarse2,1))}
vtrim11 trimb11 0 {vdd*(1-bit(coarse2,2))}
vtrim12 trimb12 0 {vdd*(1-bit(coarse2,4))}
vtrim13 trimb13 0 {vdd*(1-bit(coarse2,8))}
vtrim14 trimb14 0 {vdd*(1-negative(coarse2))}
vtrim15 trimb15 0 {vdd*(1-bit(fine2,1))}
vtrim16 trimb16 0 {vdd*(1-bit(fine2,2))}
vtrim17 trimb17 0 {vdd*(1-bit(fine2,4))}
vtrim18 trimb18 0 {vdd*(1-bit(fine2,8))}
vtrim19 trimb19 0 {vdd*(1-negative(fine2))}
vtrim20 trimb20 0 {vdd*(1-bit(coarse3,1))}
vtrim21 trimb21 0 {vdd*(1-bit(coarse3,2))}
vtrim22 trimb22 0 {vdd*(1-bit(coarse3,4))}
vtrim23 trimb23 0 {vdd*(1-bit(coarse3,8))}
vtrim24 trimb24 0 {vdd*(1-negative(coarse3))}
vtrim25 trimb25 0 {vdd*(1-bit(fine3,1))}
vtrim26 trimb26 0 {vdd*(1-bit(fine3,2))}
vtrim27 trimb27 0 {vdd*(1-bit(fine3,4))}
vtrim28 trimb28 0 {vdd*(1-bit(fine3,8))}
vtrim29 trimb29 0 {vdd*(1-negative(fine3))}
vtrim30 trimb30 0 {vdd*(1-bit(coarse4,1))}
vtrim31 trimb31 0 {vdd*(1-bit(coarse4,2))}
vtrim32 trimb32 0 {vdd*(1-bit(coarse4,4))}
vtrim33 trimb33 0 {vdd*(1-bit(coarse4,8))}
vtrim34 trimb34 0 {vdd*(1-negative(coarse4))}
vtrim35 trimb35 0 {vdd*(1-bit(fine4,1))}
vtrim36 trimb36 0 {vdd*(1-bit(fine4,2))}
vtrim37 trimb37 0 {vdd*(1-bit(fine4,4))}
vtrim38 trimb38 0 {vdd*(1-bit(fine4,8))}
vtrim39 trimb39 0 {vdd*(1-negative(fine4))}
vtrim40 trimb40 0 {vdd*(1-bit(coarse5,1))}
vtrim41 trimb41 0 {vdd*(1-bit(coarse5,2))}
vtrim42 trimb42 0 {vdd*(1-bit(coarse5,4))}
vtrim43 trimb43 0 {vdd*(1-bit(coarse5,8))}
vtrim44 trimb44 0 {vdd*(1-negative(coarse5))}
vtrim45 trimb45 0 {vdd*(1-bit(fine5,1))}
vtrim46 trimb46 0 {vdd*(1-bit(fine5,2))}
vtrim47 trimb47 0 {vdd*(1-bit(fine5,4))}
vtrim48 trimb48 0 {vdd*(1-bit(fine5,8))}
vtrim49 trimb49 0 {vdd*(1-negative(fine5))}
vtrim50 trimb50 0 {vdd*(1-bit(coarse6,1))}
vtrim51 trimb51 0 {vdd*(1-bit(coarse6,2))}
vtrim52 trimb52 0 {vdd*(1-bit(coarse6,4))}
vtrim53 trimb53 0 {vdd*(1-bit(coarse6,8))}
vtrim54 trimb54 0 {vdd*(1-negative(coarse6))}
vtrim55 trimb55 0 {vdd*(1-bit(fine6,1))}
vtrim56 trimb56 0 {vdd*(1-bit(fine6,2))}
vtrim57 trimb57 0 {vdd*(1-bit(fine6,4))}
vtrim58 trimb58 0 {vdd*(1-bit(fine6,8))}
vtrim59 trimb59 0 {vdd*(1-negative(fine6))}

* trim and cal reach the macro through kit inverters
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
xcal calb 0 0 vdig vdig cal sky130_fd_sc_hd__inv_1

.control
save v(clk) v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
option trtol=$&steptol
if $&klu > 0
  option klu
end
tran 100p $&tstop
rusage all

* waveforms for levels_post.py
linearize v(clk) v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata levels_waves.txt v(clk) v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
