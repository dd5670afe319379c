Switches and fires at power-down release
========================================

The last stages that drive the reference switches and the fires (gp, gn and fire, each NOR(pd, x) on
the always-on supply) took x from gates on the gated rail vddg. When pd fell, vddg was still
collapsed, so every x read low and each NOR went high until the rail was up. In the convert bench at
ff_hot, gp1, gn1, fire1 and fire6 were all high for about 0.5 ns after the release edge, and vrefp
gave 2.4 mA at peak and 1.33 pC in the first 3 ns, about as much as a whole conversion draws.

Those NORs now take hold instead of pd. hold is NAND(vddg, pdb) on the always-on supply, buffered
by two inverters. It is high in power-down and stays high after pd falls until vddg is well above
half the supply, since the rail input's nfet is long (L = 1 um) and its pfet wide. Every pfet of the
three stages is at L = 0.2 um, and in power-down the state of the three stages is fixed by pd alone,
so their leakage does not depend on the trim codes or the last conversion.

A scratch run at ff_hot (``build/signoff/vA_ff``, final circuit of the branch, 20 conversions, 100
ns of power-down, release during a conversion phase) shows the release clean. After pd falls, vddg
crosses half the supply 0.64 ns later and hold falls 1.28 ns later. Every gp, gn and fire stays
below 10 mV, and vrefp gives less than 0.001 pC in the first 3 ns (peak 0.6 uA). At power-down entry
the switches open about 1 ns after pd rises, once hold is up.
