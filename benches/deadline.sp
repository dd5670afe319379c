* caitrimsar deadline bench: the ready chain alone with every comparator undecided, so that each bit is forced in turn

* supplies and references
* No supply net is called vdd, because ngspice substitutes .param vdd into node names.
vchain_supply chain_supply 0 {vdd}
vrefp vrefp 0 0.55
vrefn vrefn 0 0.05
vcm vcm 0 0.30

* awake from 5 ns, conversion phases of 21.25 ns in a 25 ns period
vpd pd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vcal cal 0 0
vconv conv 0 pulse(0 {vdd} 23.75n 100p 100p 21.15n 25n)

* every comparator undecided
vrdy1 rdy1 0 0
vrdy2 rdy2 0 0
vrdy3 rdy3 0 0
vrdy4 rdy4 0 0
vrdy5 rdy5 0 0
vrdy6 rdy6 0 0
voutp1 outp1 0 0
voutn1 outn1 0 0
voutp2 outp2 0 0
voutn2 outn2 0 0
voutp3 outp3 0 0
voutn3 outn3 0 0
voutp4 outp4 0 0
voutn4 outn4 0 0
voutp5 outp5 0 0
voutn5 outn5 0 0
voutp6 outp6 0 0
voutn6 outn6 0 0

* plates by weight, and each comparator's fire input
cbp16 bp16 0 2p
cbn16 bn16 0 2p
cbp8 bp8 0 1p
cbn8 bn8 0 1p
cbp4 bp4 0 0.5p
cbn4 bn4 0 0.5p
cbp2 bp2 0 0.25p
cbn2 bn2 0 0.25p
cbp1 bp1 0 0.125p
cbn1 bn1 0 0.125p
cfire1 fire1 0 10f
cfire2 fire2 0 10f
cfire3 fire3 0 10f
cfire4 fire4 0 10f
cfire5 fire5 0 10f
cfire6 fire6 0 10f

xchain conv cal pd outp1 outn1 rdy1 outp2 outn2 rdy2 outp3 outn3 rdy3 outp4 outn4 rdy4 outp5 outn5 rdy5 outp6 outn6 rdy6
+ fire1 fire2 fire3 fire4 fire5 fire6 bp16 bp8 bp4 bp2 bp1 bpd bn16 bn8 bn4 bn2 bn1 bnd vrefp vrefn vcm d5 d4 d3 d2 d1 d0 done
+ chain_supply 0 ready_chain

.csparam supply_level={vdd}

.control
tran 5p 47n
let half = supply_level / 2
set level = "$&half"

* the first conversion after the release
meas tran conv_at when v(conv)=$level rise=1 td=20n
meas tran fire1_at when v(fire1)=$level rise=1 td=20n
meas tran late1_at when v(xchain.xbit1.xlatch.late)=$level rise=1 td=20n
meas tran fire2_at when v(fire2)=$level rise=1 td=20n
meas tran fire3_at when v(fire3)=$level rise=1 td=20n
meas tran fire4_at when v(fire4)=$level rise=1 td=20n
meas tran fire5_at when v(fire5)=$level rise=1 td=20n
meas tran fire6_at when v(fire6)=$level rise=1 td=20n
meas tran late6_at when v(xchain.xlatch6.late)=$level rise=1 td=20n
meas tran done_at when v(done)=$level rise=1 td=20n
meas tran code_high find v(d5) at=44n
meas tran code_low find v(d0) at=44n

let deadline1_ns = (late1_at - fire1_at) * 1e9
let deadline6_ns = (late6_at - fire6_at) * 1e9
let forced_bit_ns = (fire2_at - fire1_at) * 1e9
let forced_last_ns = (done_at - fire6_at) * 1e9
let conv_to_done_ns = (done_at - conv_at) * 1e9
echo "deadline1_ns = $&deadline1_ns"
echo "deadline6_ns = $&deadline6_ns"
echo "forced_bit_ns = $&forced_bit_ns"
echo "forced_last_ns = $&forced_last_ns"
echo "conv_to_done_ns = $&conv_to_done_ns"
.endc
.end
