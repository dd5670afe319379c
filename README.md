# caitrimsar

caitrimsar is a 6-bit, 40 MS/s loop-unrolled asynchronous SAR ADC hard macro for SKY130 (sky130A).
Each of its six bits has its own dynamic comparator, and each comparator fires as soon as the one
before it has decided, so the converter needs no fast internal clock. Comparator offset is removed by
coarse-fine calibration: the coarse trim lowers the n-well of one input device along a resistor string,
and the fine trim switches binary-weighted capacitive shunts onto a gain-stage output. Calibration
logic finds all twelve codes with the input disconnected and keeps them in always-on registers, so
the macro wakes from power-down without recalibrating. The input is 1.0 V peak-to-peak differential,
centred on vcm (0.30 V).

```
 vinp,vinn ─► sampler ─► bottom plates ◄── ready_chain ◄──── outp, outn, rdy (x6)
   vcmt ────►   │         cdac (MIM)        (park, vref drive,          │
   clk  ────►   └────►  top plates tp,tn     fire next, d, done)        │
                              │                                         │
                              └──────────► bank (6 slices) ─────────────┘
                               tap1..15 ▲           ▲ trim[59:0]
                                 trim_string      cal_ctrl (SystemVerilog)
```

## Results

The converter's rows are judged on the bank's own extraction (capacitance only), with the sampler,
the DAC, the ready chain and the string on their xschem netlists (junction areas and estimated route
loads between the blocks). Every figure in the table below comes from the clean-clone CI run of
ddd2973 (`signoff run signoff/caitrimsar.toml`, every row at its corners), on the extracted bank.
Rows marked "own" are the project's own.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code error, 16 DC levels at 40 MS/s (convert) | at most 1 LSB | 0 | 0 | 0 |
| code error at 60 MS/s, stretch (convert) | at most 1 LSB | 0 | | |
| first valid code after pd release (convert) | at most 200 ns | 22.13 ns | 31.64 ns | 19.32 ns |
| code error of the first conversion after a pd release while clk is low (convert), own | 0 LSB | 0 | 0 | 0 |
| code error a quarter LSB from transitions of comparators 5 and 6, coarse +-15 forced on comparators 1 and 2 (margin), own | 0 LSB | 0 | 0 | 0 |
| first valid code after pd release with those codes, gated rail collapsed (margin), own | at most 200 ns | 24.74 ns | 31.14 ns | 22.06 ns |
| code error 0.03, 0.1 and 0.25 LSB either side of every transition, nominal bank at trim zero (transitions), own | at most 1 LSB | 1 | 1 | 1 |
| slowest done of the quarter-LSB levels, in % of the conversion phase (transitions), own | at most 85% | 45.6% | 80.4% | 32.5% |
| code error of a search to within 10 uV of the trimmed trip points of comparators 1 and 6 (trip), own | at most 1 LSB | 1 | 1 | 1 |
| power-down current, near-zero trim codes (convert) | at most 10 uA at ff_hot | 0.65 uA | 0.55 uA | 4.36 uA |
| power at 40 MS/s (convert) | at most 0.8 mW at tt | 0.579 mW | 0.447 mW | 0.860 mW |
| power-down current, every trim bit set (standby), own | at most 10 uA | | | 4.15 uA |
| power-down current, alternating trim bits (standby), own | at most 10 uA | | | 4.12 uA |
| residual offset after trim, 4 samples (residual) | at most 3 mV | 0.85 mV | 2.15 mV | 1.25 mV |
| residual offset at the conversion common mode, 4 samples (residual), own | at most 3 mV | 0.85 mV | 2.1 mV | 1.15 mV |
| largest offset before trim, 4 samples (residual) | reported | 15.1 mV | 13.75 mV | 20.9 mV |
| residual offset through the ready chain, 2 samples (chain_residual), own | at most 3 mV | 0.55 mV | | |
| decision plus ready at 8 mV, worst of -40 C and 125 C and of trim code zero and coarse +-15 (delay) | at most 2.5 ns | 0.89 ns | 1.64 ns | 0.57 ns |
| coarse plus fine reach (trim) | at least 40 mV | 46.0 mV | 42.5 mV | 51.65 mV |
| largest fine step (trim) | under 3 mV | 1.65 mV | 0.50 mV | 2.95 mV |
| source-to-well forward bias (trim) | at most 0.3 V | 0.211 V | 0.238 V | 0.222 V |
| well time constants in three settling cycles, six wells on tap 12 (well_step), own | at least 5 | 8.36 | 6.63 | 9.96 |

The largest fine step at ff_hot (2.95 mV) is close to its limit. It was 2.5 mV before the gain nfets
became low-Vt for the faster comparator step, which raised the gain stage's share of the shunts'
weight. The fine steps that run backwards, 12 at tt and ff_hot and 24 at ss_cold in the same trim
runs, are review cases L14 and M1.

The stretch row of residual offset (1.5 mV) is missed at ss_cold (2.15 mV). The fine trim still
moves the trip point over only about 0.65 mV at ss_cold (fine codes -8 to +8 at coarse 0 in the same
trim run), so calibration there rests on the coarse step, and some of its steps run backwards (review
cases L14 and M1, open); a redesign with balanced shunts is on branch slice and not yet in the tree
(`signoff/pending`, row fine_trim).

The clock is high for 15% of the period, so the conversion phase is 21.25 ns at 40 MS/s and the
sampling still settles over seven time constants at ss_cold. A comparator still undecided a deadline
after its fire (2.6 ns at ss_cold, 1.9 ns at tt and ff_hot) has its bit set to 1 by the ready chain,
so that a slow decision costs at most 1 LSB and the later bits keep their time (`doc/ready_chain.rst`).
The two halves of each bit latch are exclusive, and every fire and reference switch is held off until
the chain's gated rail is up after power-down. pd can fall at any time, but only a release while clk
is low gives the first conversion a whole tracking phase. After a release while clk is high, that
conversion samples for the rest of the phase only, and its code has been seen to be wrong with done
high, so it must be discarded.

The convert bench has no mismatch. Its calibration leaves coarse 0 on every comparator, with fine
+10 at tt and fine +15, the end of the fine range, at ss_cold (`cal_codes` lines of `signoff sim
signoff/caitrimsar.toml convert --at fclk=40e6` at each corner, commit 7193387), so the standby
bench holds the trim codes that the convert bench never reaches. The residual benches carry the
mismatch samples, and every bench that calibrates prints the coarse and fine code found for each
comparator.

Each block of the core has a supply of its own, and the convert bench prints the power of each over
the 16 level conversions. The figures below come from the same convert runs of the CI run of ddd2973
as the totals in the table above. The string's power is static and makes up about a fifth of the
total. The ready chain's share grew with the forced decision and the exclusive set gates (0.138 mW at
tt before them).

| Block | tt (mW) | ss_cold (mW) | ff_hot (mW) |
|---|---|---|---|
| sampler (the DAC draws nothing from the supply) | 0.015 | 0.012 | 0.020 |
| comparator bank | 0.249 | 0.199 | 0.370 |
| ready chain | 0.188 | 0.141 | 0.303 |
| trim string | 0.126 (21.8%) | 0.094 (21.0%) | 0.166 (19.2%) |
| references and common modes | 0.001 | 0.001 | 0.002 |
| total | 0.579 | 0.447 | 0.860 |

The sampler switch sweep at ss_cold (`make sampler-check`) gives a worst sampling time constant of
0.52 ns, against 0.54 ns, a seventh of the 3.75 ns that the clock's 15% duty leaves for tracking at
40 MS/s.

![Sampler switch on-resistance at ss_cold](doc/plots/sampler_ron.png)

The comparator bank is drawn (see "Comparator bank layout" in `doc/`) and judged by
`signoff/bank.toml` on its own: DRC, LVS and extraction of the slice and the bank, the planted
layout fault, and the decision delay on the extracted bank. The bank is simulated on an
extraction of our own (`make pex`, part of `make layout`), with the schematic's 636 devices, where
Magic's own has 930. The extracted comparator is about twice as slow as the schematic at ss_cold and
-40 C and meets 2.5 ns at every corner.

| Figure (delay bench on the extracted bank, `signoff run signoff/bank.toml` in the CI run of 7836ebc) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decision plus ready at -40 C, worst of trim code zero and coarse +-15 | at most 2.5 ns | 1.10 ns | 2.01 ns | 0.72 ns |
| decision plus ready at 125 C, worst of trim code zero and coarse +-15 | at most 2.5 ns | 0.98 ns | 1.51 ns | 0.67 ns |

![Comparator bank layout](doc/plots/bank_layout.png)

Each slice cancels its own common-mode kick on the top plates with two pfets of the input fingers'
kind, so that every comparator decides near the common mode at which it was calibrated (attempt
record "Residual offset at the conversion common mode, attempt 1"). Nothing of the real-number model
exists yet. Every row of the specification that is not met or not built yet is
listed, with its reason, in `signoff/pending`, which CI prints at the end of every run.

## Changes to the plan

The plan's levels (vcm 0.30 V, vrefp 0.55 V, vrefn 0.05 V, vcmt 0.35 V) are kept, and the clock is
high for 15% of the period instead of the plan's 25%.
Three sizes moved after simulation. The trim string spans 11% of vdd, not 14%, because the input pair's
common source rises about 55 mV above vdd when its tail switch opens, and 14% left the forward bias at
0.308 V (failure note "Forward bias above 0.3 V from the tail kick"). The string is far below the plan's 162 kOhm
so that six wells on one tap settle within the coarse settling cycles. Its resistances were later
scaled to three quarters, because six wells on tap 12 reached only 4.4 time constants in two cycles
at ss_cold (failure note "Well settling short of five time constants at ss_cold"), so it now draws about 126 uW at tt against the
120 uW of the power budget. On the extracted bank the wells reached only 4.43 time constants in two
cycles at ss_cold, so the calibration now defaults to three settling cycles a coarse step (28 cycles
a calibration instead of 22) rather than spending more string current (failure note "Well settling
short of five time constants on the extracted bank").

The ready chain has no settling delay of its own between a bit's reference switches and the next
fire. On the extracted bank at ss_cold the plates were within half an LSB at least 450 ps before each
fire, and the two settling inverters of each bit cost the conversion its finish within the 18.75 ns
phase (failure note "Conversions at ss_cold not finished on the extracted bank").

The convert, margin and levels benches solve with KLU and put 1 TOhm from every node to ground.
Without that shunt KLU needed about 35 Newton iterations a time point at tt on the extracted bank,
and a convert run did not finish in 120 CPU minutes (attempt record "Convert bench CPU time,
attempt 4"). The reference and park switches are low-Vt NMOS alone, since the window
of 0.05 V to 0.55 V never needs the PMOS half.

Every slice pfet that sits across the supply in power-down (the trim-decode and pd inverters, the
tail switch and the ready driver) has L = 0.2 um, because at L = 0.15 um such a device leaks about
0.2 uA per um at ff and 125 C (failure note "Power-down leakage of the slice at any trim code"). The
input pair is four separate 2 um fingers, so that the drawn common centroid has independent
mismatch draws.

## Tools

The project needs, on the PATH: `signoff` (the sign-off command), ngspice 45 with its XSPICE
`d_cosim` and `vlnggen`, xschem, Verilator 5, Icarus Verilog, GNU make and Python 3 with numpy and
pytest, and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`). `signoff run` ends with one verdict
line, and only a last line of `SIGNOFF PASS` means the macro is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the calibration library, runs the convert bench at tt and 40 MS/s, and prints its codes and figures |
| `make check` | runs the pytest tests, the calibration logic's self-checking test and `signoff run` on every configuration in `signoff/` |
| `make logic-test` | the calibration logic's self-checking test alone, in Icarus |
| `make sampler-check` | the sampler switch on-resistance sweep at ss_cold, and its plot |
| `make layout` | draws the comparator slice and the bank in Magic, writes their GDS to `build/layout` and the bank's extraction for simulation to `build/pex` |
| `make layout-plot` | redraws the bank plot in `doc/plots` from that GDS with KLayout |
| `make crossed` | the benches at the crossed corners (`benches/crossed.toml`), outside CI |
| `make mismatch` | the converter on two mismatch samples at each corner (`benches/mismatch.toml`), calibrated by cal_ctrl, with every code, done time and the ENOB written to `doc/mismatch.rst`, outside CI |
| `.ci/run` | what CI runs: installs the packages, builds everything, `make check`, prints the CPU time of every simulation run and `signoff/pending` |

Both `make sim` and `make check` print nothing while ngspice runs. `make sim` is one convert run, about 20 CPU minutes at tt (19.62 in the CI run of edca542). A whole `.ci/run`, which is mostly `make check`, took 69.9 minutes on 8 cores in a clean clone of edca542, with 53 simulation runs adding up to 476.3 CPU minutes (CPU-time record).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sampler, cdac, slice, bank, trim_string, and the ready chain with its bit and gate cells, written by `xschem/ready_chain.py` |
| `spice/` | `adc_core`, the hand-written assembly of the leaf cells |
| `layout/` | the Magic Tcl script that draws the comparator slice and the bank, the extraction script and its netlist writer, and the script for the plot |
| `benches/` | ngspice decks (convert, standby, residual, chain_residual, delay, trim, well_step, levels, margin, transitions, trip, deadline, mismatch, sampler_ron), the converter clock's include, the scripts that turn their waveforms into figures, the crossed-corner and mismatch configurations and the CPU-time logger |
| `rtl/`, `tb/` | calibration logic, its d_cosim wrapper, its self-checking test and the bench sequencers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, layout notes, crossed corners, failure notes, attempt records, CPU time, plots |
| `tests/` | pytest tests of the measurement scripts, and the planted faults in `tests/faults/` |
