# caitrimsar

caitrimsar is a 6-bit, 40 MS/s loop-unrolled asynchronous SAR ADC hard macro for SKY130 (sky130A).
Each of its six bits has its own dynamic comparator, and each comparator fires as soon as the one
before it has decided, so the converter needs no fast internal clock. Comparator offset is removed by
coarse-fine calibration: the coarse trim lowers the n-well of one input device along a resistor string,
and the fine trim switches binary-weighted capacitive shunts onto a gain-stage output. Calibration
logic finds all twelve codes with the input disconnected and keeps them in always-on registers, so
the macro wakes from power-down without recalibrating.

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

Schematic figures (xschem netlists with estimated wire loads), each from one `signoff sim
signoff/caitrimsar.toml BENCH --corner C` run of the bench named, with the specification's limit.

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code error, 16 DC levels at 40 MS/s (convert) | at most 1 LSB | 0 | 0 | 0 |
| code error at 60 MS/s, stretch (convert) | at most 1 LSB | 0 | | |
| first valid code after pd release (convert) | at most 200 ns | 26.8 ns | 32.7 ns | 24.5 ns |
| power-down current (convert) | at most 10 uA at ff_hot | 0.61 uA | 0.51 uA | 7.45 uA |
| power at 40 MS/s (convert) | at most 0.8 mW at tt | 0.321 mW | 0.239 mW | 0.467 mW |
| residual offset after trim, 4 samples (residual) | at most 3 mV | 0.85 mV | 0.65 mV | 1.4 mV |
| largest offset before trim, 4 samples (residual) | reported | 15.5 mV | 16.05 mV | 16.1 mV |
| decision plus ready at 8 mV, -40 C and 125 C (delay) | at most 2.5 ns | 0.50 ns | 1.06 ns | 0.32 ns |
| coarse plus fine reach (trim) | at least 40 mV | 52.2 mV | 46.0 mV | 64.2 mV |
| largest fine step (trim) | under 3 mV | 1.2 mV | 0.2 mV | 2.4 mV |
| source-to-well forward bias (trim) | at most 0.3 V | 0.256 V | 0.234 V | 0.262 V |
| well settling after pd release at coarse +15 (trim) | 200 ns to a valid code | 61.8 ns | 71.8 ns | 51.8 ns |

The convert bench has no mismatch, so it calibrates near code zero; the residual bench carries the
mismatch samples. The sampler switch sweep at ss_cold (`make sampler-check`) gives a worst sampling
time constant of 0.52 ns against 0.89 ns (a seventh of the track time).

![Sampler switch on-resistance at ss_cold](doc/plots/sampler_ron.png)

The drawn bank is judged by `signoff/bank.toml` on its own: DRC, LVS and extraction of the slice and
the bank, and the decision delay on the extracted bank (delay bench, 8 mV differential input).

| Figure (bench, extracted bank) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decision plus ready at -40 C (delay) | at most 2.5 ns | 1.14 ns | 2.39 ns | 0.71 ns |
| decision plus ready at 125 C (delay) | at most 2.5 ns | 0.93 ns | 1.48 ns | 0.64 ns |

![Comparator bank layout](doc/plots/bank_layout.png)

Every figure of the first table is from the schematic (xschem netlists simulated with estimated wire loads).
The comparator bank is now drawn (see "Comparator bank layout" in `doc/`), and the rows that use
the bank simulate its extraction from here on; the real-number model does not exist yet. The rows of the
specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints at the end of every run.

## Changes to the plan

The plan's levels (vcm 0.30 V, vrefp 0.55 V, vrefn 0.05 V, vcmt 0.35 V, 25% clock duty) are kept.
Three sizes moved after simulation. The trim string spans 11% of vdd, not 14%, because the input pair's
common source rises about 55 mV above vdd when its tail switch opens, and 14% left the forward bias at
0.308 V (failure note "Forward bias above 0.3 V from the tail kick"). The string is 27 kOhm, not 162 kOhm,
so that six wells on one tap settle within the two coarse settling cycles. The reference and park
switches are low-Vt NMOS alone, since the window of 0.05 V to 0.55 V never needs the PMOS half.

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
| `make layout` | draws the comparator slice and the bank in Magic and writes their GDS to `build/layout` |
| `make layout-plot` | redraws the bank plot in `doc/plots` from that GDS with KLayout |
| `.ci/run` | what CI runs: installs the packages, builds everything, `make check`, prints `signoff/pending` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sampler, cdac, slice, bank, ready_chain, trim_string |
| `spice/` | `adc_core`, the hand-written assembly of the leaf cells |
| `layout/` | the Magic Tcl script that draws the comparator slice and the bank, and the script for its plot |
| `benches/` | ngspice decks (convert, residual, delay, trim, sampler_ron) and the scripts that turn their waveforms into figures |
| `rtl/`, `tb/` | calibration logic, its d_cosim wrapper, its self-checking test and the bench sequencers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failure notes, CPU time, plots |
| `tests/` | pytest tests of the measurement scripts |
