* caitrimsar transitions bench: levels 0.03, 0.1 and 0.25 LSB either side of every comparator's transitions

.include $ROOT/spice/adc_core.spice

* trim codes, signed coarse and fine per comparator, zero on the nominal bank
.param coarse1=0 coarse2=0 coarse3=0 coarse4=0 coarse5=0 coarse6=0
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
* The levels are run in two groups, comparators 1 to 3 (group 1) and 4 to 6 (group 2), so that
* each run stays within 20 CPU minutes. The group has no default, so a run must name it.
.param tper={1/fclk}
.param tedge=1n
.param nsettle=1
.param nlevels={group < 1.5 ? 30 : 36}
.param tlevels={nsettle*tper}
.param tstop={(nsettle+nlevels+1)*tper+tedge+2n}
.param lsb={1/64}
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

* For each comparator in turn, each offset and each side, the upper then the lower transition,
* so that every conversion follows one in the other half of the range. Comparator 1 decides
* only 32. The settling conversion sits at the centre of code 31.
.param vsettle={-0.5*lsb}
.param v0={group < 1.5 ? (32.03-32)*lsb : (60.03-32)*lsb}
.param v1={group < 1.5 ? (31.97-32)*lsb : (4.03-32)*lsb}
.param v2={group < 1.5 ? (32.1-32)*lsb : (59.97-32)*lsb}
.param v3={group < 1.5 ? (31.9-32)*lsb : (3.97-32)*lsb}
.param v4={group < 1.5 ? (32.25-32)*lsb : (60.1-32)*lsb}
.param v5={group < 1.5 ? (31.75-32)*lsb : (4.1-32)*lsb}
.param v6={group < 1.5 ? (48.03-32)*lsb : (59.9-32)*lsb}
.param v7={group < 1.5 ? (16.03-32)*lsb : (3.9-32)*lsb}
.param v8={group < 1.5 ? (47.97-32)*lsb : (60.25-32)*lsb}
.param v9={group < 1.5 ? (15.97-32)*lsb : (4.25-32)*lsb}
.param v10={group < 1.5 ? (48.1-32)*lsb : (59.75-32)*lsb}
.param v11={group < 1.5 ? (16.1-32)*lsb : (3.75-32)*lsb}
.param v12={group < 1.5 ? (47.9-32)*lsb : (62.03-32)*lsb}
.param v13={group < 1.5 ? (15.9-32)*lsb : (2.03-32)*lsb}
.param v14={group < 1.5 ? (48.25-32)*lsb : (61.97-32)*lsb}
.param v15={group < 1.5 ? (16.25-32)*lsb : (1.97-32)*lsb}
.param v16={group < 1.5 ? (47.75-32)*lsb : (62.1-32)*lsb}
.param v17={group < 1.5 ? (15.75-32)*lsb : (2.1-32)*lsb}
.param v18={group < 1.5 ? (56.03-32)*lsb : (61.9-32)*lsb}
.param v19={group < 1.5 ? (8.03-32)*lsb : (1.9-32)*lsb}
.param v20={group < 1.5 ? (55.97-32)*lsb : (62.25-32)*lsb}
.param v21={group < 1.5 ? (7.97-32)*lsb : (2.25-32)*lsb}
.param v22={group < 1.5 ? (56.1-32)*lsb : (61.75-32)*lsb}
.param v23={group < 1.5 ? (8.1-32)*lsb : (1.75-32)*lsb}
.param v24={group < 1.5 ? (55.9-32)*lsb : (63.03-32)*lsb}
.param v25={group < 1.5 ? (7.9-32)*lsb : (1.03-32)*lsb}
.param v26={group < 1.5 ? (56.25-32)*lsb : (62.97-32)*lsb}
.param v27={group < 1.5 ? (8.25-32)*lsb : (0.97-32)*lsb}
.param v28={group < 1.5 ? (55.75-32)*lsb : (63.1-32)*lsb}
.param v29={group < 1.5 ? (7.75-32)*lsb : (1.1-32)*lsb}
.param v30={group < 1.5 ? 0 : (62.9-32)*lsb}
.param v31={group < 1.5 ? 0 : (0.9-32)*lsb}
.param v32={group < 1.5 ? 0 : (63.25-32)*lsb}
.param v33={group < 1.5 ? 0 : (1.25-32)*lsb}
.param v34={group < 1.5 ? 0 : (62.75-32)*lsb}
.param v35={group < 1.5 ? 0 : (0.75-32)*lsb}
.param tstep0={tlevels-tper+tedge+0.5*tper}
vin_source vin 0 pwl(0 {vsettle} {tstep0} {vsettle}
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
+ {tstep0+31*tper+0.2n} {v31} {tstep0+32*tper} {v31}
+ {tstep0+32*tper+0.2n} {v32} {tstep0+33*tper} {v32}
+ {tstep0+33*tper+0.2n} {v33} {tstep0+34*tper} {v33}
+ {tstep0+34*tper+0.2n} {v34} {tstep0+35*tper} {v34}
+ {tstep0+35*tper+0.2n} {v35})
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

* awake, with the trim codes from static sources
vpowerdown pdb 0 {vdd}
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
save v(clk) v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
option trtol=$&steptol
tran 100p $&tstop
rusage all

* waveforms for transitions_post.py
linearize v(clk) v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata transitions_waves.txt v(clk) v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
