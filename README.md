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

RESULTS_TABLE

Every figure above is from the schematic (xschem netlists simulated with estimated wire loads);
nothing is extracted yet and the real-number model does not exist yet. The rows of the
specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints at the end of every run.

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
| `.ci/run` | what CI runs: installs the packages, builds everything, `make check`, prints `signoff/pending` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sampler, cdac, slice, bank, ready_chain, trim_string |
| `spice/` | `adc_core`, the hand-written assembly of the leaf cells |
| `benches/` | ngspice decks (convert, residual, delay, trim, sampler_ron) and the scripts that turn their waveforms into figures |
| `rtl/`, `tb/` | calibration logic, its d_cosim wrapper, its self-checking test and the bench sequencers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, failure notes, attempt records, CPU time |
| `tests/` | pytest tests of the measurement scripts |
