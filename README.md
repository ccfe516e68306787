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

Made by `signoff run signoff/oscsampclk.toml` inside `bash .ci/run` (`make test`) on a clean clone of commit 2635e2d, 2026-12-19, run on two cores of this machine (`taskset -c 0,1`, as on the machine kind CI uses) with an empty HOME; it took 70 minutes and its verdict was **SIGNOFF OPEN** (8 of 40 items met, every other on `signoff/pending`). Copied from that run's `spec/table.md`:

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
| lock held to the end of the run at the typical corner (transistors, logic co-simulated) | at least 250 | 335.7 | ns | tt | 335.7 | 335.7 | met on the schematic |
| time from the start, with the phase step, until the phase error stays in the lock window, at the typical corner (transistors, logic co-simulated) | at most 1000 | 114.3 | ns | tt | 114.3 | 114.3 | met on the schematic |
| lock held to the end of the run (transistors, logic co-simulated) | at least 250 | 335.7 | ns | tt | 335.7 | 384.79 | met on the schematic |
| time from the start, with the phase step, until the phase error stays in the lock window (transistors, logic co-simulated) | at most 1000 | 114.3 | ns | tt | 65.206 | 114.3 | met on the schematic |
| the reference phase step that the run starts with (transistors) | at least 100 | 145.03 | ps | ff | 145.03 | 145.09 | met on the schematic |
| half-width of the lock window that settle_ns and held_ns use (transistors) | at most 25 | 25 | ps | tt | 25 | 25 | met on the schematic |
| mean phase error over the held window, absolute, with no trim (transistors) | at most 12 | 6.3279 | ps | ff | 3.2634 | 6.3279 | met on the schematic |
| output frequency against N times the reference over the held window, absolute (transistors) | at most 200 | 69.858 | ppm | ss | 52.825 | 69.858 | met on the schematic |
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
DCO's period between two fine codes (the FLL makes 1/f linear in Csw), and the fine code is set
half a prop unit higher, since the locked loop dithers prop about 1/2 where the preset runs hold
it at 1. The loop deck then runs with the logic (rtl/, in Icarus through `d_cosim`) holding the
preset, to find where the feedback edges fall; the same deck runs again for 450 ns with the
reference placed so that the last reference edge before the loop closes comes 130 ps after the
feedback edge it is compared with (the step read there was 145 ps at every corner). The phase
error at the detector's inputs is read once a reference cycle; a cycle is settled when every later
phase error lies within the lock window of ±25 ps. The definitions are in `benches/phase.py` and
its tests.

The loop filter's settings (benches/loop.py): gear 0 for 10 reference cycles with 3 fine LSB of
proportional step besides prop and an integral step of 12/64 LSB a cycle; gear 1 with 1 fine LSB
of proportional step besides prop and the same integral step. Lock: two 32-cycle windows in a row
with the integral code within 6 LSB and no run of one decision longer than 20 cycles.

![lock transient at the typical corner](docs/lock_transient_tt.png)

The plot was made by `scripts/plot_lock.py` from the typical-corner run of the loop bench in the
CI run named above (`make test`'s `signoff run`; schematic netlists, no noise): band 2, fine 163
preset, the logic closing the loop at about 10 ns with the feedback 145 ps early. Gear 0 pulls
the step in, the phase overshoots to +41 ps and is inside ±25 ps from 114 ns to the end, within
-10.5 to +21.6 ps; the lock flag rises at 270 ns, two windows after the loop closes. The first
two points are start-up edges of the divider and the FLL settling from the preset start, before
the loop closes. At ss the same run settles at 97 ns (then within -12.8 to +20.7 ps) and at ff at
65 ns (then within -20.5 to +24.3 ps: the ff margin to the window is thin).

### Benchmark

The loop bench in the CI run named above, each ngspice run on one core, two corners at a time on
the two cores (from the runs' `loop_runs.txt`):

| corner | preset runs (14 ns each) | preset phase (16 ns) | closed loop (450 ns, 3 ps largest step) | bench in all |
|---|---|---|---|---|
| tt | 2 runs, 49 s | 7 758 points, 49 s | 229 902 points, 1 543 s | 27 min |
| ss | 4 runs (band 2, then 1), 108 s | 6 640 points, 54 s | 193 018 points, 1 286 s | 24 min |
| ff | 4 runs (band 2, then 4), 123 s | 9 183 points, 81 s | 277 656 points, 2 541 s | 46 min |

signoff ran tt and ss side by side and ff after them, so CI took 70 minutes. The bench's limit in
`signoff/oscsampclk.toml` is 120 minutes a corner, since the same decks have run up to 1.6 times
slower on another machine of this kind (docs/failures).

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
    tests/      short tests of the measurement code and of the loop bench's plumbing (cosim plusargs, rerun)
    signoff/    the configuration, the locked limits copy, pending
    scripts/    plot_lock.py, which makes docs/lock_transient_tt.png from a loop run
    docs/       failures/ (design failures, their causes and fixes), the lock transient plot
