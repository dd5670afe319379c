* converter clock, tracking while high
* A 15% duty leaves 85% of the period to the conversion; the sampling settles in the 3.75 ns of
* tracking at 40 MS/s, over seven sampling time constants at ss_cold.
.param duty=0.15
vclock clkb 0 pulse(0 {vdd} {tedge+duty*tper} 100p 100p {(1-duty)*tper-100p} {tper})
