# oscsampclk

oscsampclk is a 3.0 to 5.0 GHz sampling-clock PLL for a time-interleaved ADC, pre-layout on the
ASAP7 predictive FinFET models (0.70 V ±5 %, -40 to 105 °C). Its reference is 250 MHz and its
ratio N runs from 12 to 20 in steps of 2. The oscillator is a four-stage pseudo-differential
ring whose frequency is set by a switched-capacitor frequency-locked loop (FLL): the current
VR/R0 through a resistor is balanced against the current Csw·Vsw·fout/2 that a capacitor bank
switched at fout/2 draws, so fout = 2·VR/(Vsw·R0·Csw) follows R0 and Csw, not thresholds or
supply. A flip-flop bang-bang phase detector and a gear-shifting digital loop filter in
SystemVerilog close the phase loop by tuning Csw.

```
 ref 250 MHz ─┬──────────────────────────────────► clk of the logic (retimed inside it)
              │        ┌────────┐ sgn
              └───────►│ bbpfd  ├──────────────► oscsampclk_ctrl (SystemVerilog, co-simulated)
        fb ───────────►│        │                 preset · gear-shifting DLF · lock/LOL
        ▲              └────────┘                      │ band<> fine<> prop rband<> lp en
        │   ┌────────┐ vgp vgn ┌──────────┐ vctrl ┌────▼───┐ p0..p3 n0..n3 ┌─────────┐
        │   │ bias_r ├────────►│ freq_det ├──────►│ ring4  ├──────────────►│ clk_buf ├─► clk_adc
        │   └────────┘         └────┬─────┘       └────┬───┘               └─────────┘  (20 fF)
        │                        vs │  ▲ I_F           │ p0
        │                      ┌────▼──┴──┐  phi phib ┌─▼──────────┐
        │                      │ csw_bank │◄──────────┤ tspc_div2  │  fout/2
        │                      └──────────┘           └─┬──────────┘
        │              ┌────────────┬────────────┬──────▼─────┐
        └──────────────┤ div23_cell ◄ div23_cell ◄ div23_cell │  ÷6..10 (extended range)
                       └────────────┴────────────┴────────────┘  N = 2·(6..10) = 12..20
```

## Results

RESULTS_TABLE

What was run and what was not: the table is the locked specification's, row by row, as
`signoff run` judged it. Every figure in it comes from the schematic netlists of the eight leaf
cells in ngspice (no layout: on ASAP7 nothing analog is drawn). Only the closed loop (bench
`loop`) is built so far; rows marked "not measured" belong to benches, the model, the noise budget
and the logic's bench and flow that do not exist yet, and each stands in `signoff/pending` with
its reason. No random jitter or phase noise figure is given anywhere yet: the transistor runs are
noiseless, and the noise budget that will estimate them is not built.

### The closed loop on transistors

`benches/loop.py`, at each corner: the preset codes for N = 16 are found by interpolating the
DCO's period between two fine codes (the FLL makes 1/f linear in Csw); the loop deck then runs
with the logic (rtl/, in Icarus through `d_cosim`) holding the preset, to find where the feedback
edges fall; the same deck runs again with the reference placed 150 ps after those edges, and the
logic closes the loop after two reference cycles. The phase error at the detector's inputs is
read once a reference cycle; a cycle is settled when every later phase error lies within the
lock window of ±25 ps. The definitions are in `benches/phase.py` and its tests.

![lock transient at the typical corner](docs/lock_transient_tt.png)

LOCK_PLOT_NOTE

### Benchmark

BENCHMARK

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

    make loop            # the whole loop on transistors at the typical corner (CORNER=ss or ff for the others)
    make test            # the unit tests, then signoff run on every configuration, then signoff/pending

`.ci/run` installs what the project uses and calls `make test`.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It judges every row of the specification at every corner; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing row is on
`signoff/pending`, the one list of what is not met or not built yet.

Other tools it uses where they lie: ngspice 45 with the ASAP7 BSIM-CMG models through OSDI,
Icarus Verilog 13 (the logic co-simulated in ngspice through `d_cosim`), Verilator (lint),
Python 3 with NumPy and pytest, and matplotlib for the plot.

## Tree

    cells/      one block a file (SPICE subcircuits with their design notes); dco.sp, divider.sp
                and oscsampclk_analog.sp are the levels above, included by the decks
    rtl/        the logic: oscsampclk_ctrl, dlf, lock_detect
    benches/    loop.py (the loop bench), phase.py (its measurements), oscsampclk_cosim.sv
    tests/      short tests of the measurement code
    signoff/    the configuration, the locked limits copy, pending
    scripts/    plot_lock.py, which makes docs/lock_transient_tt.png from a loop run
    docs/       failures/ (design failures, their causes and fixes), the lock transient plot
