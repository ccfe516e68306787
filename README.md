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

Made by `signoff run signoff/oscsampclk.toml` inside `bash .ci/run` (`make test`) on a clean clone of commit b227232, 2026-12-19, on this 8-core machine; its verdict was **SIGNOFF OPEN** (8 of 40 items met, every other on `signoff/pending`). Copied from that run's `spec/table.md`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached with the FLL in regulation, lowest band at its slowest code (transistors) | at most 3 |  | GHz |  |  |  | not measured |
| highest frequency reached with the FLL in regulation, highest band at its fastest code (transistors) | at least 5 |  | GHz |  |  |  | not measured |
| least overlap of adjacent bands, as a share of the frequency where they meet (transistors) | at least 3 |  | % |  |  |  | not measured |
| fine-code DCO gain at 4 GHz against the typical corner's (0.70 V, 25 C, nominal passives, simulated in the same run), before trim (transistors) | at least -20, at most 20 |  | % |  |  |  | not measured |
| swing at the 20 fF ADC clock load at 5.0 GHz, as a share of the supply (transistors) | at least 90 |  | % |  |  |  | not measured |
| duty cycle at the 20 fF ADC clock load, at 3.0 and 5.0 GHz, the worst (transistors) | at least 45, at most 55 |  | % |  |  |  | not measured |
| frequency change per 1 % of supply at 4 GHz with the FLL closed, absolute (transistors) | at most 0.2 |  | %/% |  |  |  | not measured |
| closed-loop bandwidth of the FLL, the least of 3.0 and 5.0 GHz in both bias modes (transistors) | at least 30 |  | MHz |  |  |  | not measured |
| ratios 12 to 20 in steps of 2 that do not divide exactly, counted at 2.7 and 5.5 GHz input (transistors) | at most 0 |  |  |  |  |  | not measured |
| input-referred offset of the bang-bang detector, 3 sigma over fixed seeds, 15 mV sigma threshold mismatch (transistors) | at most 8 |  | ps |  |  |  | not measured |
| threshold-offset sigma that the mismatch run applied to every transistor (transistors) | at least 15 |  | mV |  |  |  | not measured |
| mismatch samples, each with its own fixed seed (transistors) | at least 30 |  |  |  |  |  | not measured |
| integrated jitter 100 kHz to 100 MHz at 4 GHz, low-noise mode (model, estimate from .noise and impulse sensitivity) | at most 5 |  | ps |  |  |  | not measured |
| integrated jitter 100 kHz to 100 MHz at 4 GHz, low-power mode (model, estimate from .noise and impulse sensitivity) | at most 10 |  | ps |  |  |  | not measured |
| bang-bang loop bandwidth in low-noise mode, detector gain G/sqrt(2 pi sigma^2) (model) | at least 2, at most 6 |  | MHz |  |  |  | not measured |
| bang-bang loop bandwidth in low-power mode, detector gain G/sqrt(2 pi sigma^2) (model) | at least 2, at most 6 |  | MHz |  |  |  | not measured |
| time to phase lock from the preset band, the worst of N = 12 to 20 (model, with the real logic) | at most 4 |  | us |  |  |  | not measured |
| power at 4 GHz in low-noise mode, every block from its supply current and the logic from its model (transistors and model) | at most 20 |  | mW |  |  |  | not measured |
| power at 4 GHz in low-power mode, every block from its supply current and the logic from its model (transistors and model) | at most 11 |  | mW |  |  |  | not measured |
| largest difference between this corner's committed real-number model parameters and the block figures measured in this run (model against transistors) | at most 10 |  | % |  |  |  | not measured |
| jitter held by noise self-adjustment against its setpoint (model) | at least -25, at most 25 |  | % |  |  |  | not measured (stretch) |
| lock held to the end of the run at the typical corner (transistors, logic co-simulated) | at least 250 | 289.6 | ns | tt | 289.6 | 289.6 | met on the schematic |
| time from the start, with the phase step, until the phase error stays in the lock window, at the typical corner (transistors, logic co-simulated) | at most 1000 | 310.4 | ns | tt | 310.4 | 310.4 | met on the schematic |
| lock held to the end of the run (transistors, logic co-simulated) | at least 250 | 289.6 | ns | tt | 289.6 | 495.2 | met on the schematic |
| time from the start, with the phase step, until the phase error stays in the lock window (transistors, logic co-simulated) | at most 1000 | 310.4 | ns | tt | 104.8 | 310.4 | met on the schematic |
| the reference phase step that the run starts with (transistors) | at least 100 | 160.4 | ps | ff | 160.4 | 240.76 | met on the schematic |
| half-width of the lock window that settle_ns and held_ns use (transistors) | at most 25 | 25 | ps | tt | 25 | 25 | met on the schematic |
| mean phase error over the held window, absolute, with no trim (transistors) | at most 12 | 4.4615 | ps | ff | 2.0585 | 4.4615 | met on the schematic |
| output frequency against N times the reference over the held window, absolute (transistors) | at most 200 | 64.697 | ppm | ss | 40.622 | 64.697 | met on the schematic |
| largest relative difference between model and transistors in the response to the same reference phase step: time to the first zero crossing of the phase error, and peak frequency excursion (model against transistors) | at most 20 |  | % |  |  |  | not measured |
| deterministic jitter peak-to-peak at the ADC clock from 5 mV amplitude of 50 MHz supply ripple, loop closed (transistors) | at most 30 |  | ps |  |  |  | not measured (stretch) |
| failed checks of the self-checking SystemVerilog bench, its loops closed around the real-number models | at most 0 |  |  |  |  |  | not measured |
| cases that the self-checking bench ran | at least 8 |  |  |  |  |  | not measured |
| the case that asks for a frequency outside the bands ends with calibration failure flagged and no lock claimed | at least 1 |  |  |  |  |  | not measured |
| outputs of the logic that are unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| clock period that the flow times the logic at (the 250 MHz reference or faster) | at most 4 |  | ns |  |  |  | not measured |
| on-chip-variation derate, early and late, in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| worst setup slack of the routed logic at the kit's slow corner | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the kit's slow corner | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack of the routed logic at the kit's fast corner | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the kit's fast corner | at least 0 |  | ns |  |  |  | not measured |
| violations that the detailed router's checker reports on the routed logic | at most 0 |  |  |  |  |  | not measured |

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

The plot was made by `scripts/plot_lock.py` from the typical-corner run of the loop bench in the
CI run named above (`make test`'s `signoff run`; schematic netlists, no noise): band 2, fine 162
preset, the logic closing the loop at about 14 ns with the feedback 241 ps early. Gear 0 pulls
the step in, the phase overshoots to +65 ps and is inside ±25 ps from 310 ns to the end; the lock
flag rises at about 525 ns. The first point (-496 ps) is a start-up edge of the divider before
the loop closes. At ss the same run settles at 105 ns and at ff at 257 ns (table above).

### Benchmark

The loop bench at the typical corner in the CI run named above, on this 8-core machine, each
ngspice run on one core (from the run's `loop_runs.txt`):

| deck | time points | wall time |
|---|---|---|
| preset, band 2 fine 64 (24 ns) | 8 118 | 28 s |
| preset, band 2 fine 192 (24 ns) | 8 140 | 28 s |
| preset phase, logic holding (24 ns) | 11 860 | 47 s |
| closed loop (600 ns, 3 ps largest step) | 306 674 | 1 406 s |

That is about 25 minutes at tt, above the 20 minutes a corner aimed at; ss took less and ff more
(ff: 370 598 points, 1 884 s for the loop run). `signoff run` runs the three corners side by side, so CI took 34 minutes in all.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

    make loop            # the whole loop on transistors at the typical corner (CORNER=ss or ff for the others)
    make test            # the unit tests, then signoff run on every configuration, then signoff/pending

`make plot` draws `docs/lock_transient_tt.png` from the run that `make loop` left
(`RUN=build/signoff/oscsampclk/spec/loop/tt` takes the one of `make test`).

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
