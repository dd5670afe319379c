* caitrimsar residual bench: trip search, calibration and trip search again on the bank

.param tstop=1057n
.csparam tstop={tstop}

* The supply net is not called vdd, because ngspice substitutes .param vdd into a node name
* past the 100th node of a subcircuit call, which the bank's supply is.
vsupply supply 0 {vdd}
vdigital vdig 0 {vdd}

* clock and firing through a kit inverter
* The searches step at 100 MHz, which leaves every decision 7.5 ns, and the calibration runs at
* 40 MHz as in the converter, with a spare 40 MHz cycle at each end. residual_post.py checks
* that the calibration saw 40 MHz cycles only.
* The sequencer samples the decisions half a nanosecond before the comparators reset, because
* on the reset edge itself a fast corner clears outp before the bridged clock edge arrives.
vclock clk 0 pwl(0 0 1.00n 0 1.10n {vdd} 3.50n {vdd} 3.60n 0 11.00n 0 11.10n {vdd} 13.50n {vdd}
+ 13.60n 0 21.00n 0 21.10n {vdd} 23.50n {vdd} 23.60n 0 31.00n 0 31.10n {vdd} 33.50n {vdd}
+ 33.60n 0 41.00n 0 41.10n {vdd} 43.50n {vdd} 43.60n 0 51.00n 0 51.10n {vdd} 53.50n {vdd}
+ 53.60n 0 61.00n 0 61.10n {vdd} 63.50n {vdd} 63.60n 0 71.00n 0 71.10n {vdd} 73.50n {vdd}
+ 73.60n 0 81.00n 0 81.10n {vdd} 83.50n {vdd} 83.60n 0 91.00n 0 91.10n {vdd} 93.50n {vdd}
+ 93.60n 0 101.00n 0 101.10n {vdd} 103.50n {vdd} 103.60n 0 111.00n 0 111.10n {vdd} 113.50n {vdd}
+ 113.60n 0 121.00n 0 121.10n {vdd} 123.50n {vdd} 123.60n 0 131.00n 0 131.10n {vdd} 137.25n {vdd}
+ 137.35n 0 156.00n 0 156.10n {vdd} 162.25n {vdd} 162.35n 0 181.00n 0 181.10n {vdd} 187.25n {vdd}
+ 187.35n 0 206.00n 0 206.10n {vdd} 212.25n {vdd} 212.35n 0 231.00n 0 231.10n {vdd} 237.25n {vdd}
+ 237.35n 0 256.00n 0 256.10n {vdd} 262.25n {vdd} 262.35n 0 281.00n 0 281.10n {vdd} 287.25n {vdd}
+ 287.35n 0 306.00n 0 306.10n {vdd} 312.25n {vdd} 312.35n 0 331.00n 0 331.10n {vdd} 337.25n {vdd}
+ 337.35n 0 356.00n 0 356.10n {vdd} 362.25n {vdd} 362.35n 0 381.00n 0 381.10n {vdd} 387.25n {vdd}
+ 387.35n 0 406.00n 0 406.10n {vdd} 412.25n {vdd} 412.35n 0 431.00n 0 431.10n {vdd} 437.25n {vdd}
+ 437.35n 0 456.00n 0 456.10n {vdd} 462.25n {vdd} 462.35n 0 481.00n 0 481.10n {vdd} 487.25n {vdd}
+ 487.35n 0 506.00n 0 506.10n {vdd} 512.25n {vdd} 512.35n 0 531.00n 0 531.10n {vdd} 537.25n {vdd}
+ 537.35n 0 556.00n 0 556.10n {vdd} 562.25n {vdd} 562.35n 0 581.00n 0 581.10n {vdd} 587.25n {vdd}
+ 587.35n 0 606.00n 0 606.10n {vdd} 612.25n {vdd} 612.35n 0 631.00n 0 631.10n {vdd} 637.25n {vdd}
+ 637.35n 0 656.00n 0 656.10n {vdd} 662.25n {vdd} 662.35n 0 681.00n 0 681.10n {vdd} 687.25n {vdd}
+ 687.35n 0 706.00n 0 706.10n {vdd} 712.25n {vdd} 712.35n 0 731.00n 0 731.10n {vdd} 737.25n {vdd}
+ 737.35n 0 756.00n 0 756.10n {vdd} 762.25n {vdd} 762.35n 0 781.00n 0 781.10n {vdd} 787.25n {vdd}
+ 787.35n 0 806.00n 0 806.10n {vdd} 808.50n {vdd} 808.60n 0 816.00n 0 816.10n {vdd} 818.50n {vdd}
+ 818.60n 0 826.00n 0 826.10n {vdd} 828.50n {vdd} 828.60n 0 836.00n 0 836.10n {vdd} 838.50n {vdd}
+ 838.60n 0 846.00n 0 846.10n {vdd} 848.50n {vdd} 848.60n 0 856.00n 0 856.10n {vdd} 858.50n {vdd}
+ 858.60n 0 866.00n 0 866.10n {vdd} 868.50n {vdd} 868.60n 0 876.00n 0 876.10n {vdd} 878.50n {vdd}
+ 878.60n 0 886.00n 0 886.10n {vdd} 888.50n {vdd} 888.60n 0 896.00n 0 896.10n {vdd} 898.50n {vdd}
+ 898.60n 0 906.00n 0 906.10n {vdd} 908.50n {vdd} 908.60n 0 916.00n 0 916.10n {vdd} 918.50n {vdd}
+ 918.60n 0 926.00n 0 926.10n {vdd} 928.50n {vdd} 928.60n 0 936.00n 0 936.10n {vdd} 938.50n {vdd}
+ 938.60n 0 946.00n 0 946.10n {vdd} 948.50n {vdd} 948.60n 0 956.00n 0 956.10n {vdd} 958.50n {vdd}
+ 958.60n 0 966.00n 0 966.10n {vdd} 968.50n {vdd} 968.60n 0 976.00n 0 976.10n {vdd} 978.50n {vdd}
+ 978.60n 0 986.00n 0 986.10n {vdd} 988.50n {vdd} 988.60n 0 996.00n 0 996.10n {vdd} 998.50n {vdd}
+ 998.60n 0 1006.00n 0 1006.10n {vdd} 1008.50n {vdd} 1008.60n 0 1016.00n 0 1016.10n {vdd} 1018.50n {vdd}
+ 1018.60n 0 1026.00n 0 1026.10n {vdd} 1028.50n {vdd} 1028.60n 0 1036.00n 0 1036.10n {vdd} 1038.50n {vdd}
+ 1038.60n 0 1046.00n 0 1046.10n {vdd} 1048.50n {vdd} 1048.60n 0)
vsample sample 0 pwl(0 0 0.50n 0 0.60n {vdd} 3.00n {vdd} 3.10n 0 10.50n 0 10.60n {vdd} 13.00n {vdd}
+ 13.10n 0 20.50n 0 20.60n {vdd} 23.00n {vdd} 23.10n 0 30.50n 0 30.60n {vdd} 33.00n {vdd}
+ 33.10n 0 40.50n 0 40.60n {vdd} 43.00n {vdd} 43.10n 0 50.50n 0 50.60n {vdd} 53.00n {vdd}
+ 53.10n 0 60.50n 0 60.60n {vdd} 63.00n {vdd} 63.10n 0 70.50n 0 70.60n {vdd} 73.00n {vdd}
+ 73.10n 0 80.50n 0 80.60n {vdd} 83.00n {vdd} 83.10n 0 90.50n 0 90.60n {vdd} 93.00n {vdd}
+ 93.10n 0 100.50n 0 100.60n {vdd} 103.00n {vdd} 103.10n 0 110.50n 0 110.60n {vdd} 113.00n {vdd}
+ 113.10n 0 120.50n 0 120.60n {vdd} 123.00n {vdd} 123.10n 0 130.50n 0 130.60n {vdd} 136.75n {vdd}
+ 136.85n 0 155.50n 0 155.60n {vdd} 161.75n {vdd} 161.85n 0 180.50n 0 180.60n {vdd} 186.75n {vdd}
+ 186.85n 0 205.50n 0 205.60n {vdd} 211.75n {vdd} 211.85n 0 230.50n 0 230.60n {vdd} 236.75n {vdd}
+ 236.85n 0 255.50n 0 255.60n {vdd} 261.75n {vdd} 261.85n 0 280.50n 0 280.60n {vdd} 286.75n {vdd}
+ 286.85n 0 305.50n 0 305.60n {vdd} 311.75n {vdd} 311.85n 0 330.50n 0 330.60n {vdd} 336.75n {vdd}
+ 336.85n 0 355.50n 0 355.60n {vdd} 361.75n {vdd} 361.85n 0 380.50n 0 380.60n {vdd} 386.75n {vdd}
+ 386.85n 0 405.50n 0 405.60n {vdd} 411.75n {vdd} 411.85n 0 430.50n 0 430.60n {vdd} 436.75n {vdd}
+ 436.85n 0 455.50n 0 455.60n {vdd} 461.75n {vdd} 461.85n 0 480.50n 0 480.60n {vdd} 486.75n {vdd}
+ 486.85n 0 505.50n 0 505.60n {vdd} 511.75n {vdd} 511.85n 0 530.50n 0 530.60n {vdd} 536.75n {vdd}
+ 536.85n 0 555.50n 0 555.60n {vdd} 561.75n {vdd} 561.85n 0 580.50n 0 580.60n {vdd} 586.75n {vdd}
+ 586.85n 0 605.50n 0 605.60n {vdd} 611.75n {vdd} 611.85n 0 630.50n 0 630.60n {vdd} 636.75n {vdd}
+ 636.85n 0 655.50n 0 655.60n {vdd} 661.75n {vdd} 661.85n 0 680.50n 0 680.60n {vdd} 686.75n {vdd}
+ 686.85n 0 705.50n 0 705.60n {vdd} 711.75n {vdd} 711.85n 0 730.50n 0 730.60n {vdd} 736.75n {vdd}
+ 736.85n 0 755.50n 0 755.60n {vdd} 761.75n {vdd} 761.85n 0 780.50n 0 780.60n {vdd} 786.75n {vdd}
+ 786.85n 0 805.50n 0 805.60n {vdd} 808.00n {vdd} 808.10n 0 815.50n 0 815.60n {vdd} 818.00n {vdd}
+ 818.10n 0 825.50n 0 825.60n {vdd} 828.00n {vdd} 828.10n 0 835.50n 0 835.60n {vdd} 838.00n {vdd}
+ 838.10n 0 845.50n 0 845.60n {vdd} 848.00n {vdd} 848.10n 0 855.50n 0 855.60n {vdd} 858.00n {vdd}
+ 858.10n 0 865.50n 0 865.60n {vdd} 868.00n {vdd} 868.10n 0 875.50n 0 875.60n {vdd} 878.00n {vdd}
+ 878.10n 0 885.50n 0 885.60n {vdd} 888.00n {vdd} 888.10n 0 895.50n 0 895.60n {vdd} 898.00n {vdd}
+ 898.10n 0 905.50n 0 905.60n {vdd} 908.00n {vdd} 908.10n 0 915.50n 0 915.60n {vdd} 918.00n {vdd}
+ 918.10n 0 925.50n 0 925.60n {vdd} 928.00n {vdd} 928.10n 0 935.50n 0 935.60n {vdd} 938.00n {vdd}
+ 938.10n 0 945.50n 0 945.60n {vdd} 948.00n {vdd} 948.10n 0 955.50n 0 955.60n {vdd} 958.00n {vdd}
+ 958.10n 0 965.50n 0 965.60n {vdd} 968.00n {vdd} 968.10n 0 975.50n 0 975.60n {vdd} 978.00n {vdd}
+ 978.10n 0 985.50n 0 985.60n {vdd} 988.00n {vdd} 988.10n 0 995.50n 0 995.60n {vdd} 998.00n {vdd}
+ 998.10n 0 1005.50n 0 1005.60n {vdd} 1008.00n {vdd} 1008.10n 0 1015.50n 0 1015.60n {vdd} 1018.00n {vdd}
+ 1018.10n 0 1025.50n 0 1025.60n {vdd} 1028.00n {vdd} 1028.10n 0 1035.50n 0 1035.60n {vdd} 1038.00n {vdd}
+ 1038.10n 0 1045.50n 0 1045.60n {vdd} 1048.00n {vdd} 1048.10n 0)
xfire clk 0 0 vdig vdig fire sky130_fd_sc_hd__inv_2

* sequencer in d_cosim
.model cosim_seq d_cosim simulation="$ROOT/build/cosim/residual_seq.so"
.model to_digital adc_bridge(in_low=0.7 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=50p t_fall=50p)
.model to_inverter dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p)
abridge_in [sample rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 outp1 outp2 outp3 outp4 outp5 outp6]
+ [clkq rdyq1 rdyq2 rdyq3 rdyq4 rdyq5 rdyq6 decq1 decq2 decq3 decq4 decq5 decq6] to_digital
asequencer [clkq rdyq1 rdyq2 rdyq3 rdyq4 rdyq5 rdyq6 decq1 decq2 decq3 decq4 decq5 decq6]
+ [phase5 phase4 phase3 phase2 phase1 phase0 pdq calq failq missq clipq c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_11 c3_10 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 c4_11 c4_10 c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 c5_11 c5_10 c5_9 c5_8 c5_7 c5_6 c5_5 c5_4 c5_3 c5_2 c5_1 c5_0 c6_11 c6_10 c6_9 c6_8 c6_7 c6_6 c6_5 c6_4 c6_3 c6_2 c6_1 c6_0 tq59 tq58 tq57 tq56 tq55 tq54 tq53 tq52 tq51 tq50 tq49 tq48 tq47 tq46 tq45 tq44 tq43 tq42 tq41 tq40 tq39 tq38 tq37 tq36 tq35 tq34 tq33 tq32 tq31 tq30 tq29 tq28 tq27 tq26 tq25 tq24 tq23 tq22 tq21 tq20 tq19 tq18 tq17 tq16 tq15 tq14 tq13 tq12 tq11 tq10 tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0] cosim_seq
abridge_status [phase5 phase4 phase3 phase2 phase1 phase0 clipq missq] [ph5 ph4 ph3 ph2 ph1 ph0 clip miss] to_level
abridge_codes [c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_11 c3_10 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 c4_11 c4_10 c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 c5_11 c5_10 c5_9 c5_8 c5_7 c5_6 c5_5 c5_4 c5_3 c5_2 c5_1 c5_0 c6_11 c6_10 c6_9 c6_8 c6_7 c6_6 c6_5 c6_4 c6_3 c6_2 c6_1 c6_0]
+ [ca1_11 ca1_10 ca1_9 ca1_8 ca1_7 ca1_6 ca1_5 ca1_4 ca1_3 ca1_2 ca1_1 ca1_0 ca2_11 ca2_10 ca2_9 ca2_8 ca2_7 ca2_6 ca2_5 ca2_4 ca2_3 ca2_2 ca2_1 ca2_0 ca3_11 ca3_10 ca3_9 ca3_8 ca3_7 ca3_6 ca3_5 ca3_4 ca3_3 ca3_2 ca3_1 ca3_0 ca4_11 ca4_10 ca4_9 ca4_8 ca4_7 ca4_6 ca4_5 ca4_4 ca4_3 ca4_2 ca4_1 ca4_0 ca5_11 ca5_10 ca5_9 ca5_8 ca5_7 ca5_6 ca5_5 ca5_4 ca5_3 ca5_2 ca5_1 ca5_0 ca6_11 ca6_10 ca6_9 ca6_8 ca6_7 ca6_6 ca6_5 ca6_4 ca6_3 ca6_2 ca6_1 ca6_0] to_level
abridge_trim [tq59 tq58 tq57 tq56 tq55 tq54 tq53 tq52 tq51 tq50 tq49 tq48 tq47 tq46 tq45 tq44 tq43 tq42 tq41 tq40 tq39 tq38 tq37 tq36 tq35 tq34 tq33 tq32 tq31 tq30 tq29 tq28 tq27 tq26 tq25 tq24 tq23 tq22 tq21 tq20 tq19 tq18 tq17 tq16 tq15 tq14 tq13 tq12 tq11 tq10 tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 pdq]
+ [trimb59 trimb58 trimb57 trimb56 trimb55 trimb54 trimb53 trimb52 trimb51 trimb50 trimb49 trimb48 trimb47 trimb46 trimb45 trimb44 trimb43 trimb42 trimb41 trimb40 trimb39 trimb38 trimb37 trimb36 trimb35 trimb34 trimb33 trimb32 trimb31 trimb30 trimb29 trimb28 trimb27 trimb26 trimb25 trimb24 trimb23 trimb22 trimb21 trimb20 trimb19 trimb18 trimb17 trimb16 trimb15 trimb14 trimb13 trimb12 trimb11 trimb10 trimb9 trimb8 trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 pdb] to_inverter

* conversion common mode
* In a conversion comparator k decides after the kicks of the k-1 before it on the floating top
* plates. These rises over comparator 1's common mode come from the delay bench (trim code zero,
* plates at vcmt) at each corner, told apart by temperature and supply, and are applied while
* phase 4 searches (ph2 high).
.param rise2_cold=7.54m rise2_room=14.02m rise2_hot={vdd < 1.8 ? 20.85m : 20.85m}
.param rise3_cold=14.89m rise3_room=27.50m rise3_hot={vdd < 1.8 ? 40.97m : 40.97m}
.param rise4_cold=22.00m rise4_room=40.48m rise4_hot={vdd < 1.8 ? 60.35m : 60.35m}
.param rise5_cold=28.82m rise5_room=52.98m rise5_hot={vdd < 1.8 ? 79.04m : 79.04m}
.param rise6_cold=35.40m rise6_room=65.03m rise6_hot={vdd < 1.8 ? 97.06m : 97.06m}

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
binp2 inp2_s 0 v=0.35+v(ph2)*(temper < 0 ? rise2_cold : (temper < 100 ? rise2_room : rise2_hot))+0.5*v(vin2)
binn2 inn2_s 0 v=0.35+v(ph2)*(temper < 0 ? rise2_cold : (temper < 100 ? rise2_room : rise2_hot))-0.5*v(vin2)
rinp2 inp2_s inp2 50
rinn2 inn2_s inn2 50
binp3 inp3_s 0 v=0.35+v(ph2)*(temper < 0 ? rise3_cold : (temper < 100 ? rise3_room : rise3_hot))+0.5*v(vin3)
binn3 inn3_s 0 v=0.35+v(ph2)*(temper < 0 ? rise3_cold : (temper < 100 ? rise3_room : rise3_hot))-0.5*v(vin3)
rinp3 inp3_s inp3 50
rinn3 inn3_s inn3 50
binp4 inp4_s 0 v=0.35+v(ph2)*(temper < 0 ? rise4_cold : (temper < 100 ? rise4_room : rise4_hot))+0.5*v(vin4)
binn4 inn4_s 0 v=0.35+v(ph2)*(temper < 0 ? rise4_cold : (temper < 100 ? rise4_room : rise4_hot))-0.5*v(vin4)
rinp4 inp4_s inp4 50
rinn4 inn4_s inn4 50
binp5 inp5_s 0 v=0.35+v(ph2)*(temper < 0 ? rise5_cold : (temper < 100 ? rise5_room : rise5_hot))+0.5*v(vin5)
binn5 inn5_s 0 v=0.35+v(ph2)*(temper < 0 ? rise5_cold : (temper < 100 ? rise5_room : rise5_hot))-0.5*v(vin5)
rinp5 inp5_s inp5 50
rinn5 inn5_s inn5 50
binp6 inp6_s 0 v=0.35+v(ph2)*(temper < 0 ? rise6_cold : (temper < 100 ? rise6_room : rise6_hot))+0.5*v(vin6)
binn6 inn6_s 0 v=0.35+v(ph2)*(temper < 0 ? rise6_cold : (temper < 100 ? rise6_room : rise6_hot))-0.5*v(vin6)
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
save v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(clip) v(miss) v(clk) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6)
tran 100p $&tstop
linearize v(clk) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(clip) v(miss) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6)
set wr_singlescale
set wr_vecnames
wrdata residual_waves.txt v(clk) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0) v(clip) v(miss) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6)
.endc
.end
