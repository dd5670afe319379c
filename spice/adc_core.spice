* caitrimsar converter core

.subckt adc_core vinp vinn vrefp vrefn vcm vcmt clk pd cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ d5 d4 d3 d2 d1 d0 done sampler_supply bank_supply chain_supply string_supply vss

* sampling and DAC
* Every block has a supply of its own, so that a bench can tell their power apart. The DAC's
* supply pin reaches no device, so it shares the sampler's.
xsampler vinp vinn vcmt clk cal pd tp tn bp16 bp8 bp4 bp2 bp1 bpd bn16 bn8 bn4 bn2 bn1 bnd conv sampler_supply vss sampler
xcdac tp tn bp16 bp8 bp4 bp2 bp1 bpd bn16 bn8 bn4 bn2 bn1 bnd vrefp vrefn vcm sampler_supply vss cdac

* comparators on swapped plates, so that outp high means a positive residue
* The supply is not called vdd: ngspice puts braces around a node name past the 100th node
* of a subcircuit call when it matches a .param, and the sign-off run defines .param vdd.
xbank tn tp tn tp tn tp tn tp tn tp tn tp
+ fire1 fire2 fire3 fire4 fire5 fire6 pd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ outp1 outn1 rdy1 outp2 outn2 rdy2 outp3 outn3 rdy3 outp4 outn4 rdy4 outp5 outn5 rdy5 outp6 outn6 rdy6 bank_supply vss bank

* bit latches, reference drive and firing
xchain conv cal pd outp1 outn1 rdy1 outp2 outn2 rdy2 outp3 outn3 rdy3 outp4 outn4 rdy4 outp5 outn5 rdy5 outp6 outn6 rdy6
+ fire1 fire2 fire3 fire4 fire5 fire6 bp16 bp8 bp4 bp2 bp1 bpd bn16 bn8 bn4 bn2 bn1 bnd vrefp vrefn vcm d5 d4 d3 d2 d1 d0 done chain_supply vss ready_chain

* coarse-trim string
xstring pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 string_supply vss trim_string

* estimated wire loads between blocks
cwire_tp tp vss 20f
cwire_tn tn vss 20f
cwire_conv conv vss 5f
cwire_outp1 outp1 vss 2f
cwire_outn1 outn1 vss 2f
cwire_rdy1 rdy1 vss 2f
cwire_outp2 outp2 vss 2f
cwire_outn2 outn2 vss 2f
cwire_rdy2 rdy2 vss 2f
cwire_outp3 outp3 vss 2f
cwire_outn3 outn3 vss 2f
cwire_rdy3 rdy3 vss 2f
cwire_outp4 outp4 vss 2f
cwire_outn4 outn4 vss 2f
cwire_rdy4 rdy4 vss 2f
cwire_outp5 outp5 vss 2f
cwire_outn5 outn5 vss 2f
cwire_rdy5 rdy5 vss 2f
cwire_outp6 outp6 vss 2f
cwire_outn6 outn6 vss 2f
cwire_rdy6 rdy6 vss 2f
.ends adc_core
