* caitrimsar mismatch bench: calibration by cal_ctrl on a mismatch sample, DC levels a quarter LSB from transitions and a near-Nyquist sine

.include $ROOT/spice/adc_core.spice

* timeline in clock cycles
.param tper={1/fclk}
.param tedge=1n
.param ncal=34
.param nlevels=22
.param nsine=64
.param sine_cycles=31
.param tlevels={ncal*tper}
.param tsine={(ncal+nlevels)*tper}
.param tstop={(ncal+nlevels+nsine+1)*tper+tedge+2n}
.param lsb={1/64}
.csparam tlevels={tlevels}
.csparam tstop={tstop}

* solver and time-step control
* ngspice lowers trtol to 1 for the whole circuit because of the d_cosim and bridge
* devices, and steptol above 1 sets it back.
.option klu
* Every node gets 1 TOhm to ground. Without it KLU stalls at tt on the nearly floating nets of
* the converter (about 35 Newton iterations a time point with the clock still high, and a run past
* 120 CPU minutes); the leak is 1 pA a volt, far below the junction leakage of any net.
.option rshunt=1e12
.param steptol=1
.csparam steptol={steptol}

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

* input: levels a quarter LSB either side of every comparator's transitions, alternating between
* halves of the range, then a coherent sine of 31 cycles in 64 conversions at 98% of full scale
.param v0={(32.25-32)*lsb} v1={(31.75-32)*lsb} v2={(48.25-32)*lsb} v3={(16.25-32)*lsb}
.param v4={(47.75-32)*lsb} v5={(15.75-32)*lsb} v6={(56.25-32)*lsb} v7={(8.25-32)*lsb}
.param v8={(55.75-32)*lsb} v9={(7.75-32)*lsb} v10={(60.25-32)*lsb} v11={(4.25-32)*lsb}
.param v12={(59.75-32)*lsb} v13={(3.75-32)*lsb} v14={(62.25-32)*lsb} v15={(2.25-32)*lsb}
.param v16={(61.75-32)*lsb} v17={(1.75-32)*lsb} v18={(63.25-32)*lsb} v19={(1.25-32)*lsb}
.param v20={(62.75-32)*lsb} v21={(0.75-32)*lsb}
.param tstep0={tlevels-tper+tedge+0.5*tper}
.param amplitude={0.98*32*lsb}
.param fsine={sine_cycles*fclk/nsine}
.include $ROOT/benches/clock.inc
.param tsine0={tsine+tedge+duty*tper}
vlevels levels 0 pwl(0 0 {tstep0} 0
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
+ {tstep0+22*tper+0.2n} 0)
* The sine starts as the last level ends, after that level's sample.
vsine sine 0 sin(0 {amplitude} {fsine} {tsine0-(1-duty)*tper})
bin vin 0 v=v(levels)+v(sine)
binp inp_s 0 v=0.30+0.5*v(vin)
binn inn_s 0 v=0.30-0.5*v(vin)
rinp inp_s vinp 50
rinn inn_s vinn 50

* clock through a kit inverter, from the include above. The bench starts in track, with the clock high from
* t = 0, so that the top-plate switches hold both plates at vcmt for the operating point; with the
* plates floating, only gmin sets them, and the operating point failed at tt (failure note
* "Convert bench at tt: no operating point and a run past 93 CPU minutes"). The first falling
* edge is at tedge + duty*tper.
xclock clkb 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* awake throughout
vpowerdown pdb 0 {vdd}
xpowerdown pdb 0 0 vdig vdig pd sky130_fd_sc_hd__inv_1

* resets and the calibration request
vpor porn 0 pwl(0 0 {1.5*tper} 0 {1.5*tper+100p} {vdd})
vstart start 0 pwl(0 0 {2.5*tper} 0 {2.5*tper+100p} {vdd} {3.5*tper} {vdd} {3.5*tper+100p} 0)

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

* calibration logic in d_cosim
.model calibration d_cosim simulation="$ROOT/build/cosim/cal_cosim.so"
.model to_digital adc_bridge(in_low=0.7 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=50p t_fall=50p)
.model to_inverter dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p)
abridge_in [clk porn pd start done d5 d4 d3 d2 d1 d0] [clkq porq pdq startq doneq dq5 dq4 dq3 dq2 dq1 dq0] to_digital
acal [clkq porq porq pdq startq doneq dq5 dq4 dq3 dq2 dq1 dq0]
+ [calq busyq failq capturedq cq5 cq4 cq3 cq2 cq1 cq0 tq59 tq58 tq57 tq56 tq55 tq54 tq53 tq52 tq51 tq50 tq49 tq48 tq47 tq46 tq45 tq44 tq43 tq42 tq41 tq40 tq39 tq38 tq37 tq36 tq35 tq34 tq33 tq32 tq31 tq30 tq29 tq28 tq27 tq26 tq25 tq24 tq23 tq22 tq21 tq20 tq19 tq18 tq17 tq16 tq15 tq14 tq13 tq12 tq11 tq10 tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0] calibration
abridge_busy [busyq] [busy_a] to_level
abridge_trim [tq59 tq58 tq57 tq56 tq55 tq54 tq53 tq52 tq51 tq50 tq49 tq48 tq47 tq46 tq45 tq44 tq43 tq42 tq41 tq40 tq39 tq38 tq37 tq36 tq35 tq34 tq33 tq32 tq31 tq30 tq29 tq28 tq27 tq26 tq25 tq24 tq23 tq22 tq21 tq20 tq19 tq18 tq17 tq16 tq15 tq14 tq13 tq12 tq11 tq10 tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 calq]
+ [trimb59 trimb58 trimb57 trimb56 trimb55 trimb54 trimb53 trimb52 trimb51 trimb50 trimb49 trimb48 trimb47 trimb46 trimb45 trimb44 trimb43 trimb42 trimb41 trimb40 trimb39 trimb38 trimb37 trimb36 trimb35 trimb34 trimb33 trimb32 trimb31 trimb30 trimb29 trimb28 trimb27 trimb26 trimb25 trimb24 trimb23 trimb22 trimb21 trimb20 trimb19 trimb18 trimb17 trimb16 trimb15 trimb14 trimb13 trimb12 trimb11 trimb10 trimb9 trimb8 trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 calb] to_inverter

* trim and cal reach the macro through kit inverters, so the bridges drive inverted levels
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
save v(clk) v(pd) v(cal) v(busy_a) v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(trim40) v(trim41) v(trim42) v(trim43) v(trim44) v(trim45) v(trim46) v(trim47) v(trim48) v(trim49) v(trim50) v(trim51) v(trim52) v(trim53) v(trim54) v(trim55) v(trim56) v(trim57) v(trim58) v(trim59)
if $&steptol > 1
  set xtrtol=$&steptol
end
tran 100p $&tstop
rusage all

* trim pins after calibration, for the coarse and fine codes
echo "pin level" > mismatch_trim.txt
foreach pin 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59
  meas tran trim_level find v(trim$pin) at=$&tlevels
  echo "$pin $&trim_level" >> mismatch_trim.txt
end

* waveforms for mismatch_post.py
let busy = v(busy_a)
linearize v(clk) v(cal) busy v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata mismatch_waves.txt v(clk) v(cal) busy v(done) v(vin) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
