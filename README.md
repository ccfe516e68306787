# oscsampclk

oscsampclk is a 3.0 to 5.0 GHz sampling-clock PLL for a time-interleaved ADC, pre-layout on the
ASAP7 predictive FinFET models (0.70 V ±5 %, -40 to 105 °C). Its reference is 250 MHz and its
ratio N runs from 12 to 20 in steps of 2. The oscillator is a four-stage pseudo-differential
ring whose frequency is set by a switched-capacitor frequency-locked loop (FLL): the current
VR/R0 through a resistor is balanced against the current Csw·Vsw·fout/2 that a capacitor bank
switched at fout/2 draws, so fout = 2·VR/(Vsw·R0·Csw) follows R0 and Csw, not thresholds or
supply. The FLL carries about 1 mA in the low-noise mode and 0.6 mA in the low-power mode, sized
from the noise budget. A flip-flop bang-bang phase detector and a gear-shifting digital loop
filter in SystemVerilog close the phase loop by tuning Csw: five acquisition gears that halve
their gains one after another, then a tracking gear in which one proportional capacitor of
0.70 MHz is the loop's step, sized for a bang-bang bandwidth of 2 to 6 MHz.

```
 ref 250 MHz ─┬──────────────────────────────────► clk of the logic (acts on its falling edge)
              │        ┌────────┐ sgn
              └───────►│ bbpfd  ├──────────────► oscsampclk_ctrl (SystemVerilog, co-simulated)
        fb ───────────►│        │                 start-up and band search · gear-shifting DLF ·
        ▲              └────────┘                 lock/LOL · registers · noise self-adjustment
        │                                          │ band<3> fine<10> prop rband<2> lp en nsel<4>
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

Made by `signoff run signoff/oscsampclk.toml` inside `bash .ci/run` (`make test`) on a clean
clone of commit fc82a40, 2026-12-19 (started 14:35 UTC), on this machine's eight cores with an
empty HOME and CI=true; `.ci/run` took 67 minutes (the spec check 48, the three faults 16, the
unit tests 2) and its verdict was **SIGNOFF OPEN**: every failing row is on `signoff/pending`,
and those are the seven rows of the OpenROAD flow, which is not built yet. The three planted
faults were each caught. The two stretch rows are measured and missed (below). Copied from the
run's `spec/table.md`:

(The flow has been built since: `signoff sim signoff/oscsampclk.toml flow` on the working tree
that became the next commit, 2026-12-19, printed period 4 ns, derate 5 %, setup slack +0.0233 ns
at the slow corner and +0.8045 ns at the fast, hold slack +0.0454 and +0.0179 ns, 0 router
violations: all seven rows met. A later CI run's table replaces this one.)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached with the FLL in regulation, lowest band at its slowest code (transistors) | at most 3 | 2.8708 | GHz | ff temp=105 | 2.0309 | 2.8708 | met on the schematic |
| highest frequency reached with the FLL in regulation, highest band at its fastest code (transistors) | at least 5 | 5.1724 | GHz | ss temp=-40 | 5.1724 | 7.1828 | met on the schematic |
| least overlap of adjacent bands, as a share of the frequency where they meet (transistors) | at least 3 | 3.989 | % | ff temp=105 | 3.989 | 4.053 | met on the schematic |
| fine-code DCO gain at 4 GHz against the typical corner's (0.70 V, 25 C, nominal passives, simulated in the same run), before trim (transistors) | at least -20, at most 20 | 18.628 | % | ss temp=-40 | -17.244 | 18.628 | met on the schematic |
| swing at the 20 fF ADC clock load at 5.0 GHz, as a share of the supply (transistors) | at least 90 | 99.168 | % | ss temp=105 | 99.168 | 101.23 | met on the schematic |
| duty cycle at the 20 fF ADC clock load, at 3.0 and 5.0 GHz, the worst (transistors) | at least 45, at most 55 | 51.405 | % | ss temp=105 | 49.336 | 51.405 | met on the schematic |
| frequency change per 1 % of supply at 4 GHz with the FLL closed, absolute (transistors) | at most 0.2 | 0.16 | %/% | ss | 0.133 | 0.16 | met on the schematic |
| closed-loop bandwidth of the FLL, the least of 3.0 and 5.0 GHz in both bias modes (transistors) | at least 30 | 48.025 | MHz | ss | 48.025 | 137.39 | met on the schematic |
| ratios 12 to 20 in steps of 2 that do not divide exactly, counted at 2.7 and 5.5 GHz input (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| input-referred offset of the bang-bang detector, 3 sigma over fixed seeds, 15 mV sigma threshold mismatch (transistors) | at most 8 | 4.1067 | ps | ss | 2.883 | 4.1067 | met on the schematic |
| threshold-offset sigma that the mismatch run applied to every transistor (transistors) | at least 15 | 15 | mV | tt | 15 | 15 | met on the schematic |
| mismatch samples, each with its own fixed seed (transistors) | at least 30 | 30 |  | tt | 30 | 30 | met on the schematic |
| integrated jitter 100 kHz to 100 MHz at 4 GHz, low-noise mode (model, estimate from .noise and impulse sensitivity) | at most 5 | 3.2618 | ps | ss | 2.3493 | 3.2618 | met on the schematic |
| integrated jitter 100 kHz to 100 MHz at 4 GHz, low-power mode (model, estimate from .noise and impulse sensitivity) | at most 10 | 4.282 | ps | ss | 3.3564 | 4.282 | met on the schematic |
| bang-bang loop bandwidth in low-noise mode, detector gain G/sqrt(2 pi sigma^2) (model) | at least 2, at most 6 | 3.745 | MHz | ff | 3.745 | 3.8384 | met on the schematic |
| bang-bang loop bandwidth in low-power mode, detector gain G/sqrt(2 pi sigma^2) (model) | at least 2, at most 6 | 2.7944 | MHz | ff | 2.7944 | 3.1033 | met on the schematic |
| time to phase lock from the preset band, the worst of N = 12 to 20 (model, with the real logic) | at most 4 | 2.32 | us | tt | 1.808 | 2.32 | met on the schematic |
| power at 4 GHz in low-noise mode, every block from its supply current and the logic from its model (transistors and model) | at most 20 | 1.9113 | mW | tt | 1.9113 | 1.9113 | met on the schematic |
| power at 4 GHz in low-power mode, every block from its supply current and the logic from its model (transistors and model) | at most 11 | 1.2091 | mW | tt | 1.2091 | 1.2091 | met on the schematic |
| largest difference between this corner's committed real-number model parameters and the block figures measured in this run (model against transistors) | at most 10 | 2.124 | % | ff | 0.3431 | 2.124 | met on the schematic |
| jitter held by noise self-adjustment against its setpoint (model) | at least -25, at most 25 | 114.58 | % | ff | 96.945 | 114.58 | missed on the schematic (stretch) |
| lock held to the end of the run at the typical corner (transistors, logic co-simulated) | at least 250 | 319.48 | ns | tt | 319.48 | 319.48 | met on the schematic |
| time from the start, with the phase step, until the phase error stays in the lock window, at the typical corner (transistors, logic co-simulated) | at most 1000 | 80.517 | ns | tt | 80.517 | 80.517 | met on the schematic |
| lock held to the end of the run (transistors, logic co-simulated) | at least 250 | 319.48 | ns | tt | 319.48 | 321.28 | met on the schematic |
| time from the start, with the phase step, until the phase error stays in the lock window (transistors, logic co-simulated) | at most 1000 | 80.517 | ns | tt | 78.722 | 80.517 | met on the schematic |
| the reference phase step that the run starts with (transistors) | at least 100 | 143.18 | ps | tt | 143.18 | 145.17 | met on the schematic |
| half-width of the lock window that settle_ns and held_ns use (transistors) | at most 25 | 25 | ps | tt | 25 | 25 | met on the schematic |
| mean phase error over the held window, absolute, with no trim (transistors) | at most 12 | 6.717 | ps | ff | 3.793 | 6.717 | met on the schematic |
| output frequency against N times the reference over the held window, absolute (transistors) | at most 200 | 65.075 | ppm | ss | 56.645 | 65.075 | met on the schematic |
| largest relative difference between model and transistors in the response to the same reference phase step: time to the first zero crossing of the phase error, and peak frequency excursion (model against transistors) | at most 20 | 8.215 | % | tt | 0.914 | 8.215 | met on the schematic |
| deterministic jitter peak-to-peak at the ADC clock from 5 mV amplitude of 50 MHz supply ripple, loop closed (transistors) | at most 30 | 63.438 | ps | ss | 55.764 | 63.438 | missed on the schematic (stretch) |
| failed checks of the self-checking SystemVerilog bench, its loops closed around the real-number models | at most 0 | 0 |  | tt | 0 | 0 | met |
| cases that the self-checking bench ran | at least 8 | 11 |  | tt | 11 | 11 | met |
| the case that asks for a frequency outside the bands ends with calibration failure flagged and no lock claimed | at least 1 | 1 |  | tt | 1 | 1 | met |
| outputs of the logic that are unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| clock period that the flow times the logic at (the 250 MHz reference or faster) | at most 4 |  | ns |  |  |  | not measured |
| on-chip-variation derate, early and late, in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| worst setup slack of the routed logic at the kit's slow corner | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the kit's slow corner | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack of the routed logic at the kit's fast corner | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the kit's fast corner | at least 0 |  | ns |  |  |  | not measured |
| violations that the detailed router's checker reports on the routed logic | at most 0 |  |  |  |  |  | not measured |

Every figure marked "on the schematic" comes from the schematic netlists of the eight leaf cells
in ngspice at the three corners (no layout: on ASAP7 nothing analog is drawn; wire loads of
0.15 fF stand in, and `docs/wires2x.md` repeats the corners with them doubled). The rows marked
"(model)" come from the loop model and the noise budget on block figures that the same bench
measured at that corner; the jitter and the bang-bang bandwidth are **estimates** from `.noise`,
the ring's impulse sensitivity and eq. (34), not from a simulated noise (the transistor runs are
noiseless). The logic's four rows come from the self-checking SystemVerilog bench at each
corner's committed model parameters and the Icarus reset test.

The two stretch rows, measured and missed (they gate nothing; `signoff/pending` lists them):
- **Supply ripple** (`benches/ripple.py`, transistors): 5 mV amplitude of 50 MHz on the analog
  top's supply, the loop locked from a locked preset at its tracking gains, the ADC clock's time
  interval error against the reference's grid over two ripple periods: 60.9 ps (tt), 63.4 ps (ss)
  and 55.8 ps (ff) peak-to-peak against 30 ps, of which the 50 MHz tone is 60.0, 59.8 and 53.3 ps.
  No cycle slipped. This is deterministic jitter of a noiseless run, not random jitter. The FLL
  removes the ring's supply sensitivity only well below its bandwidth (113 to 239 MHz in the
  low-noise mode), so at 50 MHz a large share of it passes
  (docs/failures/ripple-dj-supply-pushing.md); not redesigned yet.
- **Self-adjustment** (model): the jitter that the noise self-adjustment holds is +96.9 % (ss) to
  +114.6 % (ff) above its setpoint's: the setpoint, 144 of 256, stands for about half the jitter
  that either bias mode gives at the budget's estimated noise, and the rule rightly holds the
  low-noise mode there. The same model run showed that the rule, stepping on one window, stepped
  by chance with a phase kick of ns each time; the logic now asks for 6 windows in a row
  (docs/failures/self-adjust-setpoint-map.md, docs/failures/noise-adjust-spurious-steps.md).

The planted faults (`tests/faults/`, each a `[[fault]]` of `signoff/oscsampclk.toml`, applied by
signoff to a copy), each caught in the same run:

| fault | the slip | caught by | figure |
|---|---|---|---|
| fault_logic | rtl/noise_adjust.sv steps the bias mode the wrong way round | logic_failures | 6 failed checks (at most 0) |
| fault_circuit_model | cells/bias_r.sp's Rmida typed 937.5 ohm for 93.75 ohm (the detector's current falls to 0.4 mA) | jitter_lownoise (model) | 18.2 to 21.1 ps (at most 5) |
| fault_circuit | cells/div23_cell.sp's hold stack with its two series gates swapped | divider_ratios | 3 wrong ratios at tt and ss (at most 0) |

![tuning curves, every band at the three corners and both temperatures](docs/tuning_curves.png)

`docs/tuning_curves.png` was drawn by `scripts/plot_tuning.py` (`make plot-tuning`) from the
tuning bench's run folders of the same CI run (schematic netlists): every band's end points at
fine 0 and 1023 with the FLL closed, the line between them the period linear in the code as the
FLL sets it (no code in between was simulated).

## Doubled wire loads (make wires2x)

On ASAP7 nothing analog is drawn, so doubled wire loads stand in for layout. `make wires2x`
repeated every corner-bearing bench at tt, ss and ff with cwire 0.3 fF (`--at cwire=0.3e-15`) on
commit 78e073e (2026-12-19, 15:28 to 16:44 UTC, 76 minutes at -j 5, the same benches and cells as
fc82a40); `docs/wires2x.md`, written by `scripts/wires2x.py` (by `make wires2x` at the end of
that run, then once more from the same run by the script's `doc` mode, which adds the list of
failure notes on the repeat), sets every row at every corner beside the CI run of fc82a40. In short (schematic netlists, both runs):

- **Held with margin:** range, band overlap, swing, duty, jitter (estimates), bang-bang
  bandwidth, lock time, power, the offset (4.92 ps at ss against 8), and the transistor loop's
  lock at every corner (held 303 to 346 ns, settled by 54 to 97 ns). The Csw bank sets the
  frequency, so the wires barely move it: f_high at ss fell 1.1 % (to 5.118 GHz), and the loop
  bench's measured fine gain at the preset moved -1.6 to +0.3 % (the table at the end of
  docs/wires2x.md); the loop's gains, register values, were not changed.
- **Thinner:** kdco_spread at ss -40 C went from 18.6 % to 19.3 % of its 20 %; pushing at ss from
  0.160 to 0.183 %/% of 0.2; the model's parameter drift to 6.3 % of 10 % at ss (the committed
  parameters are the wires-as-set ones).
- **Failed at 2x, and what was done:**
  - divider_ratios read 5 at every corner: every count was exact, but the start-up at 5.5 GHz
    took longer than the bench's runs of 4N + 7 input cycles allowed for three counted intervals.
    The runs are now 5N + 7 cycles (commit 6e840c9, docs/failures/divider-start-wires2x.md);
    with them `signoff sim signoff/oscsampclk.toml divider --corner tt,ss,ff` read 0 wrong ratios
    at every corner both with the wires as set and with `--at cwire=0.3e-15` (runs outside the
    project, 2026-12-19). `make wires2x` was not run again after the change.
  - fll_bandwidth has no figure at 2x: at ss the fll bench stopped on a fit that could not
    resolve the 5 GHz step (the low-power mode still drifting), and signoff keeps no fll figure
    of that run at any corner (the bench itself printed 86.1 MHz at tt and 140.7 MHz at ff). Not
    redesigned (docs/failures/fll-fit-ss-wires2x.md).
  - model_agreement at ss read 39.3 % against 20 %: the transistor loop locked, but from a preset
    about 0.26 % off 4 GHz, with a 41.9 MHz peak excursion against 18.9 MHz with the wires as
    set. Not redesigned (docs/failures/loop-model-ss-wires2x.md).
- **Stretch rows:** ripple 61.0 to 85.8 ps (55.8 to 63.4 as set), self-adjustment +99 to +112 %.

## The design in short

- **The FLL, scaled for noise.** Jang et al., "A Noise Reconfigurable All-Digital Phase-Locked
  Loop Using a Switched Capacitor-Based Frequency-Locked Loop and a Noise Detector", Section III,
  eq. (34), puts the switched-capacitor FLL's phase noise in inverse proportion to its current at
  fixed VR and Vsw. At the first cut's 65 µA it left an estimated 8 to 14 ps over
  100 kHz-100 MHz, above the specification's 5 ps; bias_r, freq_det and csw_bank were scaled by
  16 (R0 and Rsw / 16; Csw, the FLL's capacitors and every switch × 16): 1.02 mA of detector
  current at tt (0.61 mA in the low-power mode), Csw about 4 pF at 4 GHz, VR 0.12 V, Vsw 0.13 V.
  The block currents add to 1.75 mW (low-noise) and 1.06 mW (low-power) at tt (fll bench).
- **The Csw bank.** 3 band bits (472 fF a band, about 11.8 % of Csw), a 10-bit fine code of
  0.70 fF a step (0.705 MHz at 4 GHz, tt), and the prop unit (a 0.66 fF step, 0.68 to 0.69 MHz
  at tt). The integral path adds a first-order delta-sigma of its 8 fraction bits to the fine
  code, so its mean resolves 1/256 of an LSB.
- **The tracking path, from the budget.** In a bang-bang loop whose decisions are set by the
  DCO's noise the bandwidth goes as the square of one decision's step over the DCO's wander a
  cycle (model/loop.py design(), after Section IV-B, eqs. (39) to (46)): a fine LSB added to
  the prop unit gave 11 to 14 MHz; the prop unit alone at 0.38 MHz gave 1.6 to 1.8 MHz; at
  0.70 MHz it gives 3 to 5 MHz in both modes at every corner. Tracking: kp1 = 0, ki1 = 4/256 LSB
  a cycle. Acquisition (register reset values, for a start from the band search with the fine
  code at mid-range): kp0 48, ki0 1023/256, each gear ending after 4 reversals or 500 cycles.
- **Gear shift on measured conditions.** A gear ends after a number of reversals of the
  decision in it (the loop has turned) or a number of cycles; while locked, a run of 80 equal
  decisions (a phase step) sends the filter back to acquisition gear 2 without dropping lock.
- **Lock detection.** Windows of 128 cycles: the longest run, the balance of ups and downs, the
  integral code's spread over two windows and its distance from the ends of the fine range.
  A 2 to 6 MHz loop, locked, holds one decision for up to 70 to 95 cycles (model), so the
  run and balance limits (100 and 80 of 128) are set from the model; a 10 % frequency error
  reads about 102 of 128.
- **Noise self-adjustment.** rtl/noise_adjust.sv counts equal decisions at the window's mean run
  length over 256 cycles (Section IV-B, eqs. (47) to (49)) and steps lp against a setpoint of
  144 ± 8, set between the noiseless loop's counts (110 to 129) and the counts at the budget's
  noise (168 and more) in the real-number loop: the logic takes the low-power mode only while
  the DCO's noise lies well below the estimate. A step needs 6 complete windows in a row beyond
  the threshold (NOISE_CFG's noise_confirm): on one window the count's spread (a standard
  deviation of 11 to 13) made the loop model step by chance every few hundred windows, each step
  a phase kick of ns, a cycle slip (docs/failures/noise-adjust-spurious-steps.md). A deliberate
  step still kicks the phase: the loop loses lock and re-acquires (about 3 ns of phase error in
  the real-number bench); moving the fine code with the mode is not built.
- **The logic's timing and its cells.** Every register acts on the falling edge of the
  reference, 2 ns after the rising edges that the detector compares, and takes the detector's
  decision of that cycle, so the codes change half a cycle after the decision (the latency that
  the loop model assumes). Every path from `sgn` therefore has 2 ns less the decision's 85 ps:
  at the kit's slow corner the regular-threshold cells needed about twice that on the path into
  the lock detector, and the flow maps onto the kit's super-low-threshold (SLVT) cells
  (docs/failures/flow-rvt-half-cycle.md). That path stays the critical one (+23 ps of setup slack
  at the slow corner; a larger repair margin in the flow ended at -3.7 ps,
  docs/failures/flow-setup-margin.md).
- **The transistor loop's settings.** The loop bench starts near lock (its preset is
  interpolated from two fine codes), so it sets the acquisition gains through the registers to a
  phase pull-in (kp0 14, ki0 256/256, 2 reversals or 24 cycles a gear) and judges lock over
  16-cycle windows by the integral's spread (3 LSB) and its distance from the ends only: the run
  is 400 ns, and the noiseless tracking loop holds one decision for up to 17 cycles. Tracking is
  the design's (kp1 0, ki1 4/256).

## How the figures were made, and what was not run

### The closed loop on transistors

`benches/pll.py loop` at each corner: the preset codes for N = 16 from the DCO at two fine codes
(the FLL makes the period linear in Csw; the fine code is set half a prop unit higher, since the
locked loop dithers prop about 1/2); the loop deck with the logic holding the preset, for the
feedback edges it gives; then the same deck for 400 ns with the reference placed so that the
edge the logic first acts on comes 130 ps after a feedback edge (the step read there was 143 to
145 ps). The phase error at the detector's inputs is read once a reference cycle, each reference
edge paired with its own feedback edge (a gap, an extra edge or a cycle slip fails the bench);
a cycle is settled when every later error lies within ±25 ps (`benches/phase.py` and its tests).
Then the DCO alone at the loop's preset, and the loop model on the same step: the time to the
first zero crossing and the peak frequency excursion, against the transistors'.

| corner | settled | held | static phase error | ratio error | zero crossing, transistors / model | peak excursion, transistors / model |
|---|---|---|---|---|---|---|
| tt | 80.5 ns | 319.5 ns | 6.2 ps | 63 ppm | 45.5 / 48.8 ns | 17.7 / 16.2 MHz |
| ss | 78.8 ns | 321.2 ns | 3.8 ps | 65 ppm | 41.0 / 40.9 ns | 18.9 / 18.7 MHz |
| ff | 78.7 ns | 321.3 ns | 6.7 ps | 57 ppm | 49.5 / 47.2 ns | 16.8 / 16.2 MHz |

![lock transient at the typical corner](docs/lock_transient_tt.png)

The plot was made by `scripts/plot_lock.py` from the typical-corner run of the loop bench in the
CI run named above (schematic netlists, no noise): band 2, fine 598 preset, the logic acting
first 18 ns in with the feedback 143 ps early. The acquisition gears pull the step in, the phase
overshoots to +28 ps and stays inside ±25 ps from 80.5 ns; the lock flag rises at 276.5 ns (16-cycle
windows judged by the integral code's spread), and the phase ends within a few ps of the
detector's offset (about +5 ps with the bench's edges: the offset bench). The static phase
error is that offset, with no trim.

### The model and the budget

![phase noise by source, low-noise mode, typical corner](docs/phase_noise_lownoise.png)

`docs/phase_noise_lownoise.png` and `docs/phase_noise_lowpower.png` were drawn by
`model/budget.py --figures` from the typical corner's `model_figures.json` of the same CI run;
they are estimates. At tt the low-noise mode's 2.75 ps splits into the FLL (2.62 ps), the ring
(0.59 ps) and the bang-bang quantisation (0.58 ps); the low-power mode's 3.88 ps into 3.69, 0.97
and 0.71 ps. The budget's check against the paper's known optimum fails: eq. (34) as printed
has its minimum at Vsw 0.2803 V for VB 0.5 V, not 0.271 V, and no reading of the paper tried
reproduces 0.271 V (docs/failures/budget-optimum.md); `make budget` says so and exits 1, and the
check's test stands as a listed miss.

### The logic's layout

`flow/run.sh` takes `rtl/*.sv` through the kit's stock OpenROAD flow for asap7 (`$FLOW_HOME`,
with `flow/config.mk` and `flow/constraint.sdc`): synthesis by Yosys's slang front end onto the
SLVT cells at the slow corner, floorplan at 40 % utilisation, placement, clock tree, global and
detailed routing, fill, and the parasitics extracted from the routed wires; the repairs work at
the kit's slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C) corners together, 20 ps beyond
zero for setup and hold. The constraints: the reference at 4 ns, 5 % on-chip-variation derate
early and late on every delay, `sgn` arriving 20 to 85 ps after the rising edge, the register
port within 1 ns of it, the codes settled 1 ns before the next rising edge, `reg_rdata` 200 ps
before it, `rst_n` asynchronous. `flow/sta.tcl` then times the routed logic at each corner with
only that corner's Liberty loaded, and measures the derate that the timing applied (the worst
setup and hold paths' data-path delays against the same paths timed with every derate at 1).
`benches/flow.py` (the `flow` bench) prints the figures from those reports and the detailed
router's metrics; a missing report or an unparsed line stops it with no figure.

### What was not run

No analog layout exists (on ASAP7 nothing analog is drawn; doubled wire loads stand in). The CI
run above was on eight cores; a two-core machine of this kind was not tried.

The commits after fc82a40, and what ran on them: 78e073e and 12dbb2f add the loop-gain table and
the failure-note list to scripts/wires2x.py (with tests), 213625d and 12dbb2f the README, the
tuning plot and docs/wires2x.md; 6e840c9 lengthens the divider bench's runs to 5N + 7 cycles;
faa4e3f raises five benches' time-outs. `.ci/run` on a clean clone of 6e840c9 was stopped after
its fll bench at ss and its divider bench at ff had stopped at their 12-minute time-outs (a
`make wires2x` run shared the machine for its first 25 minutes;
docs/failures/ci-bench-time-outs-contention.md), so its verdict is not known. On 9fd69a0 (the same code
but for a review commit after it) the unit tests passed on a clean clone (447 passed and the
listed miss), and `signoff sim` ran the divider
and fll benches at tt, ss and ff (wrong_ratios 0 at every corner; fll 97.6, 48.0 and 137.4 MHz)
and the divider fault's patched copy at tt and ss (3 wrong ratios at both: caught);
`.ci/run` was not run whole on it.

### Cost

Each bench's own records in the CI run of fc82a40 (`*_runs.txt`: the sum of the wall seconds of
its ngspice runs, one thread each; for the divider, one ngspice run, the run's wall time), in
minutes. The eight cores ran up to eight benches at once, several with two ngspice each, so these
are wall times of runs that shared the machine, not CPU time, except the offset bench's, which
records its ngspice CPU time (3.8, 3.2 and 3.7 minutes; its runs' wall times added to about the
same).

| bench | tt | ss | ff | sum |
|---|---|---|---|---|
| tuning (two temperatures a corner) | 10.1 + 9.7 | 11.6 + 11.1 | 10.6 + 9.8 | 62.9 |
| pushing | 5.3 | 5.4 | 4.0 | 14.7 |
| fll | 5.4 | 8.0 | 5.4 | 18.8 |
| divider (runs of 4N + 7 cycles; now 5N + 7, a quarter more) | 6.6 | 5.5 | 7.5 | 19.6 |
| offset | 3.8 | 3.2 | 3.7 | 10.8 |
| model | 7.5 | 6.2 | 8.7 | 22.4 |
| loop (ff: its 5 ps runs stopped on a too small step and ran again at 3.3 ps) | 25.7 | 21.3 | 34.4 | 81.4 |
| ripple | 7.5 | 6.8 | 9.1 | 23.4 |
| logic (no corners) | 0.6 | | | 0.6 |
| fault_circuit_model (the model bench on a patched copy) | 9.0 | 7.3 | 12.3 | 28.6 |
| fault_circuit (the divider bench on a patched copy) | 9.1 | 7.7 | 8.6 | 25.4 |
| fault_logic (the logic bench on a patched copy) | 0.6 | | | 0.6 |
| all | | | | 309.2 |

On eight cores `.ci/run` took 67 minutes (the spec check 48, the faults 16), under CI's
120-minute limit. A two-core machine of this kind was not tried, and the CPU time of the whole
run was not measured: halved, the records give about 155 minutes, over that limit, so on two
cores CI may not fit; the tuning bench (63) and the loop (81) are where the cost lies. (The
previous CI run's records, on 76c0a63 without the ripple bench and the faults, added to 133.)

The loop's cost: a 400 ns run at 263 (tt) to 364 (ff) time points a simulated ns. The deck sets
`xtrtol=7`: with an XSPICE code model in a deck ngspice sets its truncation tolerance to 1 unless
that variable is set, which had doubled the time points (docs/failures/xspice-trtol-loop-cost.md);
with it the largest step is 5 ps (50 a cycle at 4 GHz).

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

    make loop            # the whole loop on transistors at the typical corner (CORNER=ss or ff for the others)
    make test            # the unit tests, then signoff run on every configuration, then signoff/pending

Both install the Python packages that the project imports (`requirements.txt`: NumPy,
matplotlib, pytest) before they run; `.ci/run` installs the same and calls `make test`.

| target | what it runs |
|---|---|
| `make loop CORNER=ss` | the loop bench: the transistor loop with the logic co-simulated, preset near lock at N = 16, then the model on the same step |
| `make blocks CORNER=ff` | the block benches tuning, pushing, fll, divider and offset at one corner |
| `make model CORNER=tt` | every block at one corner, then the noise budget, the loop model and the lock time with the real logic |
| `make budget MODE=lownoise` | the noise budget by source from the last model run at tt (on a fresh clone it runs the model bench at tt first), and its phase-noise plot (MODE=lowpower too); it prints the budget and exits 1 while its check against the paper's optimum fails (below) |
| `make logic` | the self-checking SystemVerilog bench and the Icarus reset test, then the flow bench: the logic through the kit's stock OpenROAD flow (`flow/run.sh`) and its timing at the slow and fast corners |
| `make wires2x` | every corner-bearing bench at tt, ss and ff with every wire load doubled (`--at cwire=0.3e-15`), then `docs/wires2x.md` against the last signoff run that `make test` left (its `spec/values.csv`, and its commit and date from `build/runs/oscsampclk.txt`; `BASE=`, `BASE_COMMIT=`, `BASE_DATE=` name another); about 3 hours of one core; CI does not run it |
| `make datasheet` | `docs/datasheet.md` from the last signoff run that `make test` left (`build/signoff/oscsampclk`, named by `build/runs/oscsampclk.txt`), the committed plots and `docs/wires2x.md` |
| `make plot-layout` | the routed logic's picture (`docs/routed_logic.png`) from the flow run that `make logic` left (`FLOW_RUN=` another flow/run.sh folder) |
| `make plot-tuning RUN_DIR=... LABEL=...` | the tuning-curve plot from a tuning bench's run folders |
| `make params` | the real-number models' parameters per corner from the last signoff run's block benches |
| `make plot` | the lock-transient plot from a loop run (`RUN=` a run folder) |
| `make unit`, `make lint`, `make test` | the unit tests, Verilator's lint, the whole sign-off (each signoff run's record: `build/runs/NAME.txt`) |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It judges every row of the specification at every corner; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing row is on
`signoff/pending`, the one list of what is not met or not built yet.

Other tools it uses where they lie: ngspice 45 with the ASAP7 BSIM-CMG models through OSDI,
Icarus Verilog 13 (the logic co-simulated in ngspice through `d_cosim`, and the logic's bench),
Verilator (lint), Yosys (the logic's flip-flop and gate count for its power estimate),
OpenROAD-flow-scripts with its asap7 platform in `$FLOW_HOME` (Yosys with its built-in slang
front end, OpenROAD, OpenSTA, KLayout: the logic's flow), the klayout Python module (the routed
logic's picture), Python 3 with NumPy, pytest and matplotlib.

## Tree

    cells/      one block a file (SPICE subcircuits with their design notes); dco.sp, divider.sp
                and oscsampclk_analog.sp are the levels above, included by the decks
    rtl/        the logic: oscsampclk_ctrl, startup_seq, dlf, lock_detect, regs, noise_adjust
    benches/    one bench a name as signoff/oscsampclk.toml lists them (tuning, pushing, fll,
                divider, offset, logic, ripple, flow; pll.py serves model and loop, loop.py is the
                transistor loop), their deck templates, phase.py and tie.py (the loop's and the
                ripple's measurements), the d_cosim wrapper
    model/      budget.py (the noise budget), loop.py (the loop model), make_params.py and
                params/ (its generated parameters per corner), rnm/ (real-number models)
    tb/         tb.sv (the self-checking bench), reset_test.sv, lock_time.sv
    tests/      short tests of the measurement, model and logic code; cases/ (inputs written here);
                faults/ (the planted faults, patches that signoff applies to a copy)
    flow/       run.sh (the logic through the stock OpenROAD flow), config.mk and constraint.sdc
                (its settings and timing constraints), sta.tcl (the routed logic's timing at the
                slow and the fast corner)
    signoff/    the configuration, the locked limits copy, pending
    scripts/    plot_lock.py, plot_tuning.py and plot_layout.py (the lock-transient, tuning-curve
                and routed-logic pictures from a named run), wires2x.py (make wires2x and
                docs/wires2x.md), datasheet.py (make datasheet)
    docs/       failures/ (design failures, their causes and fixes), wires2x.md (generated:
                the rows with doubled wire loads), the lock-transient, tuning-curve and
                phase-noise plots
