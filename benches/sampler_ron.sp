* caitrimsar sampler and ready-chain switch on-resistance at ss_cold (ss, 1.62 V, -40 C, res/cap high)

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40

.include ../build/xschem/sampler.spice
.include ../build/xschem/ready_chain.spice

vdd vdd 0 1.62
vlvl lvl 0 0.3

* sampler tracking: every switch closed, each plate held 10 mV above its level
xsampler lvl lvl lvl vdd 0 0 stp stn sp16 sp8 sp4 sp2 sp1 spd sn16 sn8 sn4 sn2 sn1 snd sconv vdd 0 sampler
vstp stp lvl 10m
vstn stn lvl 10m
vsp16 sp16 lvl 10m
vsp8 sp8 lvl 10m
vsp4 sp4 lvl 10m
vsp2 sp2 lvl 10m
vsp1 sp1 lvl 10m
vspd spd lvl 10m
vsn16 sn16 lvl 10m
vsn8 sn8 lvl 10m
vsn4 sn4 lvl 10m
vsn2 sn2 lvl 10m
vsn1 sn1 lvl 10m
vsnd snd lvl 10m

* ready chain with every bit decided 1: bp to vrefp, bn to vrefn, dummy parked
xone vdd 0 0 vdd 0 vdd vdd 0 vdd vdd 0 vdd vdd 0 vdd vdd 0 vdd 0 0 0
+ of1 of2 of3 of4 of5 of6 op16 op8 op4 op2 op1 opd on16 on8 on4 on2 on1 ond lvl lvl lvl
+ od5 od4 od3 od2 od1 od0 odone vdd 0 ready_chain
vop16 op16 lvl 10m
vop8 op8 lvl 10m
vop4 op4 lvl 10m
vop2 op2 lvl 10m
vop1 op1 lvl 10m
vopd opd lvl 10m
von16 on16 lvl 10m
von8 on8 lvl 10m
von4 on4 lvl 10m
von2 on2 lvl 10m
von1 on1 lvl 10m
vond ond lvl 10m

* ready chain with every bit decided 0: bp to vrefn, bn to vrefp
xzero vdd 0 0 0 vdd vdd 0 vdd vdd 0 vdd vdd 0 vdd vdd 0 vdd vdd 0 0 0
+ zf1 zf2 zf3 zf4 zf5 zf6 zp16 zp8 zp4 zp2 zp1 zpd zn16 zn8 zn4 zn2 zn1 znd lvl lvl lvl
+ zd5 zd4 zd3 zd2 zd1 zd0 zdone vdd 0 ready_chain
vzp16 zp16 lvl 10m
vzp8 zp8 lvl 10m
vzp4 zp4 lvl 10m
vzp2 zp2 lvl 10m
vzp1 zp1 lvl 10m
vzn16 zn16 lvl 10m
vzn8 zn8 lvl 10m
vzn4 zn4 lvl 10m
vzn2 zn2 lvl 10m
vzn1 zn1 lvl 10m

* ready chain in calibration: every plate parked at vcm
xpark 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pf1 pf2 pf3 pf4 pf5 pf6 pp16 pp8 pp4 pp2 pp1 ppd pn16 pn8 pn4 pn2 pn1 pnd lvl lvl lvl
+ pd5 pd4 pd3 pd2 pd1 pd0 pdone vdd 0 ready_chain
vpp16 pp16 lvl 10m
vpp8 pp8 lvl 10m
vpp4 pp4 lvl 10m
vpp2 pp2 lvl 10m
vpp1 pp1 lvl 10m
vppd ppd lvl 10m
vpn16 pn16 lvl 10m
vpn8 pn8 lvl 10m
vpn4 pn4 lvl 10m
vpn2 pn2 lvl 10m
vpn1 pn1 lvl 10m
vpnd pnd lvl 10m

* Each bit's set latch is forced by its inputs, but the other latch is bistable in DC,
* so it starts from a nodeset.
.nodeset v(xone.qn1)=0 v(xone.qn2)=0 v(xone.qn3)=0 v(xone.qn4)=0 v(xone.qn5)=0
.nodeset v(xzero.qp1)=0 v(xzero.qp2)=0 v(xzero.qp3)=0 v(xzero.qp4)=0 v(xzero.qp5)=0

.control
set wr_singlescale
set wr_vecnames
dc vlvl 0 0.6 0.01

* switch states
let gate_top = v(xsampler.ton)
let gate_in = v(xsampler.sampn)
let gate_refp = v(xone.gp1)
let gate_refn = v(xzero.gn1)
let gate_park = v(xpark.park1)
let gate_crossed = v(xone.gn1) + v(xzero.gp1)
print gate_top[30] gate_in[30] gate_refp[30] gate_refn[30] gate_park[30] gate_crossed[30]

* on-resistance against level, both sides
let r_top = 0.01 / abs(i(vstp))
let r_topn = 0.01 / abs(i(vstn))
let r_in16 = 0.01 / abs(i(vsp16))
let r_in8 = 0.01 / abs(i(vsp8))
let r_in4 = 0.01 / abs(i(vsp4))
let r_in2 = 0.01 / abs(i(vsp2))
let r_in1 = 0.01 / abs(i(vsp1))
let r_ind = 0.01 / abs(i(vspd))
let r_inn16 = 0.01 / abs(i(vsn16))
let r_inn8 = 0.01 / abs(i(vsn8))
let r_inn4 = 0.01 / abs(i(vsn4))
let r_inn2 = 0.01 / abs(i(vsn2))
let r_inn1 = 0.01 / abs(i(vsn1))
let r_innd = 0.01 / abs(i(vsnd))
let r_refp16 = 0.01 / abs(i(vop16))
let r_refp8 = 0.01 / abs(i(vop8))
let r_refp4 = 0.01 / abs(i(vop4))
let r_refp2 = 0.01 / abs(i(vop2))
let r_refp1 = 0.01 / abs(i(vop1))
let r_refpn16 = 0.01 / abs(i(vzn16))
let r_refpn8 = 0.01 / abs(i(vzn8))
let r_refpn4 = 0.01 / abs(i(vzn4))
let r_refpn2 = 0.01 / abs(i(vzn2))
let r_refpn1 = 0.01 / abs(i(vzn1))
let r_refn16 = 0.01 / abs(i(von16))
let r_refn8 = 0.01 / abs(i(von8))
let r_refn4 = 0.01 / abs(i(von4))
let r_refn2 = 0.01 / abs(i(von2))
let r_refn1 = 0.01 / abs(i(von1))
let r_refnp16 = 0.01 / abs(i(vzp16))
let r_refnp8 = 0.01 / abs(i(vzp8))
let r_refnp4 = 0.01 / abs(i(vzp4))
let r_refnp2 = 0.01 / abs(i(vzp2))
let r_refnp1 = 0.01 / abs(i(vzp1))
let r_park16 = 0.01 / abs(i(vpp16))
let r_park8 = 0.01 / abs(i(vpp8))
let r_park4 = 0.01 / abs(i(vpp4))
let r_park2 = 0.01 / abs(i(vpp2))
let r_park1 = 0.01 / abs(i(vpp1))
let r_parkd = 0.01 / abs(i(vppd))
let r_parkn16 = 0.01 / abs(i(vpn16))
let r_parkn8 = 0.01 / abs(i(vpn8))
let r_parkn4 = 0.01 / abs(i(vpn4))
let r_parkn2 = 0.01 / abs(i(vpn2))
let r_parkn1 = 0.01 / abs(i(vpn1))
let r_parknd = 0.01 / abs(i(vpnd))
let r_parkdc = 0.01 / abs(i(vopd))
let r_parkdcn = 0.01 / abs(i(vond))
wrdata sampler_ron.dat r_top r_in16 r_in1 r_refp16 r_refn16 r_park16

* worst on-resistance of each switch over 0 to 0.6 V, both sides
let ron_top = vecmax((r_top + r_topn + abs(r_top - r_topn)) / 2)
let ron_in16 = vecmax((r_in16 + r_inn16 + abs(r_in16 - r_inn16)) / 2)
let ron_in8 = vecmax((r_in8 + r_inn8 + abs(r_in8 - r_inn8)) / 2)
let ron_in4 = vecmax((r_in4 + r_inn4 + abs(r_in4 - r_inn4)) / 2)
let ron_in2 = vecmax((r_in2 + r_inn2 + abs(r_in2 - r_inn2)) / 2)
let ron_in1 = vecmax((r_in1 + r_inn1 + abs(r_in1 - r_inn1)) / 2)
let ron_ind = vecmax((r_ind + r_innd + abs(r_ind - r_innd)) / 2)
let ron_refp16 = vecmax((r_refp16 + r_refpn16 + abs(r_refp16 - r_refpn16)) / 2)
let ron_refp8 = vecmax((r_refp8 + r_refpn8 + abs(r_refp8 - r_refpn8)) / 2)
let ron_refp4 = vecmax((r_refp4 + r_refpn4 + abs(r_refp4 - r_refpn4)) / 2)
let ron_refp2 = vecmax((r_refp2 + r_refpn2 + abs(r_refp2 - r_refpn2)) / 2)
let ron_refp1 = vecmax((r_refp1 + r_refpn1 + abs(r_refp1 - r_refpn1)) / 2)
let ron_refn16 = vecmax((r_refn16 + r_refnp16 + abs(r_refn16 - r_refnp16)) / 2)
let ron_refn8 = vecmax((r_refn8 + r_refnp8 + abs(r_refn8 - r_refnp8)) / 2)
let ron_refn4 = vecmax((r_refn4 + r_refnp4 + abs(r_refn4 - r_refnp4)) / 2)
let ron_refn2 = vecmax((r_refn2 + r_refnp2 + abs(r_refn2 - r_refnp2)) / 2)
let ron_refn1 = vecmax((r_refn1 + r_refnp1 + abs(r_refn1 - r_refnp1)) / 2)
let ron_park16 = vecmax((r_park16 + r_parkn16 + abs(r_park16 - r_parkn16)) / 2)
let ron_park8 = vecmax((r_park8 + r_parkn8 + abs(r_park8 - r_parkn8)) / 2)
let ron_park4 = vecmax((r_park4 + r_parkn4 + abs(r_park4 - r_parkn4)) / 2)
let ron_park2 = vecmax((r_park2 + r_parkn2 + abs(r_park2 - r_parkn2)) / 2)
let ron_park1 = vecmax((r_park1 + r_parkn1 + abs(r_park1 - r_parkn1)) / 2)
let parkd_sample = (r_parkd + r_parknd + abs(r_parkd - r_parknd)) / 2
let parkd_convert = (r_parkdc + r_parkdcn + abs(r_parkdc - r_parkdcn)) / 2
let ron_parkd = vecmax((parkd_sample + parkd_convert + abs(parkd_sample - parkd_convert)) / 2)
print ron_top ron_in16 ron_in8 ron_in4 ron_in2 ron_in1 ron_ind
print ron_refp16 ron_refp8 ron_refp4 ron_refp2 ron_refp1
print ron_refn16 ron_refn8 ron_refn4 ron_refn2 ron_refn1
print ron_park16 ron_park8 ron_park4 ron_park2 ron_park1 ron_parkd

* Unit of 11.2 fF at high C and 90 fF of top-plate parasitics a side. Bottom-plate
* wire loads are those of the cdac schematic.
let cu = 11.2e-15
let cside = 32 * cu + 90e-15
let c16 = 16 * cu + 9e-15
let c8 = 8 * cu + 5e-15
let c4 = 4 * cu + 3e-15
let c2 = 2 * cu + 2e-15
let c1 = cu + 1.5e-15

* sampling time constant per group, Elmore sum of its gate and the top switch
let tau_sample16 = ron_in16 * c16 + ron_top * cside
let tau_sample8 = ron_in8 * c8 + ron_top * cside
let tau_sample4 = ron_in4 * c4 + ron_top * cside
let tau_sample2 = ron_in2 * c2 + ron_top * cside
let tau_sample1 = ron_in1 * c1 + ron_top * cside
let tau_sampled = ron_ind * c1 + ron_top * cside
let worst_a = (tau_sample16 + tau_sample8 + abs(tau_sample16 - tau_sample8)) / 2
let worst_b = (tau_sample4 + tau_sample2 + abs(tau_sample4 - tau_sample2)) / 2
let worst_c = (tau_sample1 + tau_sampled + abs(tau_sample1 - tau_sampled)) / 2
let worst_ab = (worst_a + worst_b + abs(worst_a - worst_b)) / 2
let tau_sample_worst = (worst_ab + worst_c + abs(worst_ab - worst_c)) / 2
print tau_sample16 tau_sample8 tau_sample4 tau_sample2 tau_sample1 tau_sampled tau_sample_worst

* reference settling: a group sees its own capacitor in series with the rest of the side
let ron_ref16 = (ron_refp16 + ron_refn16 + abs(ron_refp16 - ron_refn16)) / 2
let ron_ref8 = (ron_refp8 + ron_refn8 + abs(ron_refp8 - ron_refn8)) / 2
let ron_ref4 = (ron_refp4 + ron_refn4 + abs(ron_refp4 - ron_refn4)) / 2
let ron_ref2 = (ron_refp2 + ron_refn2 + abs(ron_refp2 - ron_refn2)) / 2
let ron_ref1 = (ron_refp1 + ron_refn1 + abs(ron_refp1 - ron_refn1)) / 2
let tau_ref16 = ron_ref16 * (16 * cu * (cside - 16 * cu) / cside + 9e-15)
let tau_ref8 = ron_ref8 * (8 * cu * (cside - 8 * cu) / cside + 5e-15)
let tau_ref4 = ron_ref4 * (4 * cu * (cside - 4 * cu) / cside + 3e-15)
let tau_ref2 = ron_ref2 * (2 * cu * (cside - 2 * cu) / cside + 2e-15)
let tau_ref1 = ron_ref1 * (cu * (cside - cu) / cside + 1.5e-15)
print tau_ref16 tau_ref8 tau_ref4 tau_ref2 tau_ref1

* residue error left after a 0.4 ns settling delay, 0.25 V step, in LSB of 15.625 mV
let settle_error16_lsb = 2 * 16 * cu / cside * 0.25 * exp(-0.4e-9 / tau_ref16) / 15.625e-3
let settle_error8_lsb = 2 * 8 * cu / cside * 0.25 * exp(-0.4e-9 / tau_ref8) / 15.625e-3
let settle_error4_lsb = 2 * 4 * cu / cside * 0.25 * exp(-0.4e-9 / tau_ref4) / 15.625e-3
print settle_error16_lsb settle_error8_lsb settle_error4_lsb
.endc
.end
