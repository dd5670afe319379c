Reference switches overlapped the input gates at clock rise
===========================================================

The reference drives were first gated by a copy of conv delayed past the clear
pulse. That copy also fell late, so at the rising clock edge the reference
switches stayed closed for about 1 ns after the input gates had closed, and
vrefp fed vrefn through the input network. The scratch testbench showed about
150 fC a cycle out of vrefp and 10 uA of average reference current at tt,
against about 3 uA expected. The gated decision that drives the reference
switches now also takes the first conv stage, so it falls one gate after conv,
and a weak pull-up in the sampler's input-gate chain delays turn-on by about
0.3 ns. The reference current fell to 2.8 uA.
