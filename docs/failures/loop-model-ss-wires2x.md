# With doubled wire loads the loop's first code change at ss was a major carry taken in the charging phase, and model and transistors disagreed by 51 %

**Seen.** `make wires2x` on commit eca986d (cwire 0.3 fF in place of 0.15 fF; loop bench at ss
105 C, schematic, 2026-12-20) missed model_agreement at ss: 51.1 % against at most 20 %. The
transistor loop's peak frequency excursion was 39.4 MHz against the model's 19.3 MHz, its first
zero crossing 37.3 ns against 41.8 ns. The ADC clock's frequency over each 4 ns reference cycle
of that run:

| | preset | first code change | before | the cycle after the change | after | vctrl |
|---|---|---|---|---|---|---|
| 2x wires (eca986d) | band 1 fine 511 | 511 -> 526, prop 1 | 3.99189 GHz | 3.96159 GHz (22.9-26.9 ns) | 3.9869-3.9875 GHz | 0.37534 -> 0.37453 -> 0.37524 V |
| wires as set (CI run of a80048a) | band 1 fine 530 | 530 -> 545 | 3.99840 GHz | 3.98893 GHz | 3.98703 GHz | a dip of 0.23 mV only |

At 2x the first change made a one-cycle dip about 26 MHz deeper than the settled step, and that
dip was the transistors' peak excursion. The phase error in that cycle moved by 39.8 ps (-139.9
to -100.1 ps), against 5.4 ps in the cycle before and 12.7 ps in the cycle after; this is why the
first zero crossing came early. 511 -> 526 is a major carry of the binary fine bank: bits 0 and
4-8 switch off and bit 9 (367.8 fF) switches on. 530 -> 545 is not a major carry: bits 1 and 4
switch off, bits 0 and 5 (24.0 fF together) switch on.

**The earlier reading, and what refutes it.** The older note on this row (the run of 78e073e)
put the miss down to a preset that lay 0.26 % from 4 GHz at ss with doubled wires (the DCO alone
at the preset read 250.646 ps). That does not hold for this run: the DCO alone at this run's
preset read 249.975 ps (0.01 % from 250 ps; the run's model record), and the model started at
the right frequency. The doubled wires moved the preset itself, from fine 530 to 511, one LSB
below the carry at 512, so the loop's first integral step was a major carry.

**Runs.** These are scratch decks of the DCO with its FLL closed, built the way the fll bench
builds its decks (the DCO-closed template filled by benches/dco_closed.py, with the loads as in
the top). Settings: ss 105 C, 0.665 V, band 1, low-noise mode (the low-power mode where named),
prop 1, rband 1. One fine-code step through the logic's 1 kohm driver with a 20 ps edge, then 12
ns of record (14 ns for the runs with a 14 ns step). Schematic, 2026-12-20, one thread each,
45-114 s of one core a run (30 runs, 34 one-core minutes in all). The frequency is the mean over
4-cycle blocks of p0's rising edges. "Before" is the last block that ends before the step. "After"
is the mean of the blocks in the last 4 ns. "Deepest" is the lowest block after the step, given
against "after". "4 ns" is the window from the step, also against "after". The Csw node sw is
charged from vs in phase p1 and held at vss in phase p2; the phase column gives where the code
lines changed. "vs kick" is the change of vs at the end of p1 (the point where the cycle's charge
has been drawn) from the cycle before the step to the step's cycle; settled cycles differ by 0.2
mV or less.

| run | cwire | step | phase at the step | before | after | deepest | 4 ns | vctrl low (4-cycle) | vs kick |
|---|---|---|---|---|---|---|---|---|---|
| s30_511 | 0.3 fF | 511 -> 526 at 14.000 ns | end of p2 | 4.00110 GHz | 3.98882 GHz | -0.13 MHz | +5.9 MHz | 0.37550 -> 0.37516 V | -0.03 mV |
| c30_511_p1 | 0.3 fF | 511 -> 526 at 9.780 ns | mid p1 (sw 134 mV) | 4.00365 (drifting) | 3.98977 | **-48.9** | **-35.3** | 0.37557 -> **0.37388** -> 0.37516 | **-2.15** |
| c15_511 | 0.15 fF | 511 -> 526 at 10.000 ns | early p1 (sw 117 mV) | 4.01531 | 4.00444 | **-47.5** | **-34.1** | 0.36651 -> **0.36515** -> 0.36623 | **-1.68** |
| c15_511_p2 | 0.15 fF | 511 -> 526 at 9.830 ns | mid p2 | 4.01528 | 4.00325 | -0.12 | +5.9 | 0.36651 -> 0.36624 | +0.06 |
| s30_530 | 0.3 fF | 530 -> 545 at 14.000 ns | end of p2 | 3.98537 | 3.97366 | -0.21 | +6.1 | 0.37507 -> 0.37477 | -0.03 |
| c30_530_p1 | 0.3 fF | 530 -> 545 at 9.800 ns | mid p1 (sw 133 mV) | 3.98797 (drifting) | 3.97348 | -0.07 | +4.7 | 0.37514 -> 0.37471 | -0.11 |
| c15_530 | 0.15 fF | 530 -> 545 at 10.000 ns | end of p2 | 4.00020 | 3.98813 | -0.10 | +5.1 | 0.36614 -> 0.36585 | -0.06 |
| c15_530_p1 | 0.15 fF | 530 -> 545 at 9.610 ns | mid p1 (sw 133 mV) | 4.00012 | 3.98824 | -0.20 | +3.6 | 0.36614 -> 0.36583 | -0.14 |
| c30_511 | 0.3 fF | 511 -> 526 at 10.000 ns | p2 | 4.00319 (drifting) | 3.98860 | -0.13 | +7.0 | 0.37556 -> 0.37515 | -0.01 |
| c30_530 | 0.3 fF | 530 -> 545 at 10.000 ns | end of p2 | 3.98750 (drifting) | 3.97357 | -0.11 | +6.5 | 0.37513 -> 0.37474 | +0.06 |

The runs named c, b8, lat, lp1 and latlp1 start from the fll bench's start state at ss 105 C
(vctrl 0.368 V, vs 0.141 V, 0.174 V in the low-power mode); those named s, latS and tie start at
the operating point of their wire load (vctrl 0.3752 V and vs 0.14155 V at 0.3 fF, 0.3662 V and
0.14125 V at 0.15 fF). The 0.3 fF runs that step near 10 ns were still falling by 3-6 MHz a ns at
the step (the closed DCO's start transient is slower at 0.3 fF), so their steps are not read. The
runs with a 14 ns step were flat to 0.17 MHz a ns before it. The decks are scratch decks and are
not kept in the repository.

The frequency lost to the dip, in cycles of fout from the step to the end of the record
(non-overlapping 4-cycle blocks against "after"):
- step in p1: 0.135 cycles (0.3 fF) and 0.126 (0.15 fF);
- step in p2: -0.035 and -0.034 (the step's own response);
- so the dip costs 0.17 and 0.16 cycles, about 42 and 40 ps at 4 GHz. This is the size of the
  loop run's extra phase move in the cycle after the carry (39.8 ps, against 5-13 ps in the cycles
  around it).

**Cause.** The dip is a charge packet. It is taken when a carry's bits switch off and on in
the same p1, while sw is connected to vs:
- It is not a settling of the off bits' floating nodes, and it is not a static step error.
- A bit that switches on in p1 has its capacitor charged from vs in that same p1. The bits that
  switch off in the same p1 have already taken their charge at its start and give nothing back.
  So the step's cycle draws C_old + C_on, where a step in p2 goes from C_old in one cycle to
  C_new = C_old - C_off + C_on in the next.
- A bit that only switches on is thus drawn one cycle early: the step simply comes sooner. A bit
  that only switches off changes nothing. When bits switch off and on together, as in a carry,
  the step's cycle draws C_off more than even an early step would: for 511 -> 526, 357.9 fF x
  0.1415 V = 51 fC.
- That is 0.20 of the 0.26 pC that vs supplies in one fout cycle at 4 GHz (Csw = 2 / (Rsw f) =
  3.64 pF with Rsw 125 ohm x rfac 1.1; 3.64 pF x 0.1415 V / 2).
- The vs kick compares the step's cycle with the one before, so it reads the switched-on bit's
  charge, 367.8 fF x 0.1415 V = 52 fC. Shared over CL (16.8 pF) and Csw, that should lower vs by
  2.5 mV; 2.15 mV was measured.
- The detector reads the packet as a momentary excess of I_F and pulls vctrl down by 1.4-1.7 mV
  for about the FLL's settling time (the fll bench's 78.4 MHz at this corner). The ring falls by
  up to 49 MHz, and 0.16-0.17 cycles are lost; the packet alone predicts 0.20 (the detector's own
  current also moves with vctrl; not separated).
- Neither edge alone makes a packet. Runs at 0.15 fF switched fine8 (184.0 fF, about 235 MHz)
  alone:
  - b8on, fine 44 -> 300: vs kick -1.00 mV with the step in p2 (10.000 ns) and -1.11 mV in p1
    (9.840 ns). In p1 the step's charge is drawn in that p1, about 0.34 ns before the next p1
    where the p2 step takes effect: 0.095 cycles of phase between the two, against 0.08 for a
    233 MHz step taken 0.34 ns earlier.
  - b8off, fine 300 -> 44: +0.95 mV in p2 (10.000 ns) and +1.07 mV in p1 (9.760 ns). The phase
    differs by 0.056 cycles, what the 0.24 ns between the two step times gives at 236 MHz.
- A step whose bits change in p2 (sw held at vss) draws nothing extra at either wire load: -0.1
  to -0.2 MHz, no vs kick.
- The low-power mode takes the same packet against half the charge a cycle (0.13 pC). At 0.15 fF,
  511 -> 526, with the steps at 16.000, 16.330 and 16.670 ns (lp1_511_*):
  - in p1 (16.000 ns, sw 164 mV): deepest -73.5 MHz, -63.4 MHz over 4 ns, vs kick -2.46 mV, and
    0.34 cycles lost beyond the step's own response (0.39 predicted);
  - in p2: -0.04 MHz both times.
- The non-carry 530 -> 545 switches off only 13.3 fF (an excess of 1.9 fC) and on 24.0 fF (a vs
  kick of 0.16 mV expected). Even in p1 it gives no dip (-0.07 and -0.20 MHz; vs -0.11 and
  -0.14 mV).
- The doubled wire load does not make the dip: -48.9 MHz at 0.3 fF and -47.5 MHz at 0.15 fF with
  the step in p1. What the wires did was move the preset onto the carry.
- The loop deck does not record sw, so the loop run's phase at its code change is not known. The
  dip's size (30 MHz over the 4 ns cycle, 40 ps of phase) matches the runs in p1.
- The model's DCO changes its frequency at the code change with no such packet, so the row can
  miss whenever the run's first change is a major carry taken in p1.
- This is a behaviour of the design, not of the bench. In tracking, each crossing of a major
  carry in p1 can kick the phase by about 40 ps at 4 GHz: 0.16-0.17 cycles in the runs above, and
  a one-LSB crossing of 511/512 switches off about as much (bits 0-8, 367 fF). Tracking across a
  carry was not run.

**Static step.** The bit capacitors are sized for 0.15 fF of wire load on the off nodes. With
0.3 fF, each off node's series remainder grows by nearly 0.15 fF, and at this carry (six bits
off, one on) that makes the step about 0.75 fF (about 1 LSB) larger (hand estimate). Measured
from the runs with a settled start (steps in p2, so no packet):

| step | 0.3 fF | 0.15 fF |
|---|---|---|
| 511 -> 526 (carry) | -12.28 MHz (s30_511) | -12.03 MHz (c15_511_p2) |
| 530 -> 545 | -11.71 MHz (s30_530) | -12.07 MHz (c15_530) |

The 2x loop run's kdco of 0.781 MHz per LSB puts 15 LSB at 11.7 MHz. Against the same step at
0.15 fF, the carry grows by 0.25 MHz at 0.3 fF and the non-carry step shrinks by 0.36 MHz: 0.6 MHz
(0.8 LSB) between them, near the hand estimate (the blocks scatter by 0.1-0.2 MHz). That static
error is below 1 LSB and does not explain a 26 MHz dip.

There is also a second, small effect of the floating nodes. When bits switch off in p1, their
nodes are left charged below vss (4-cycle means of -51 to -59 mV at 0.3 fF; +53 to +59 mV when
they switch off in p2). They relax over about 10 ns. At the end of the record (12 ns after the
step) the frequency still sits 1.17 MHz (0.3 fF: c30_511_p1 against c30_511, the same start) and
1.19 MHz (0.15 fF) above that of the same step taken in p2. This is the slow tail that the fll
bench's step comment records.

**Redesign trials.** These are scratch copies of the bank, not committed as cells. The same
deck, the same 0.3 fF steps and one 0.15 fF step were run with each.

1. **Tie switch per bit** (csw_bank_tie): an nmos from sw to b_x, on when the bit is 0, so that
   an off bit's node follows sw and its capacitor holds no charge.
   - Applied to fine0..9 and prop; the bands, which do not change in tracking, were left as they
     are.
   - Tie fins: a quarter of the bit switch's (1 1 1 2 3 6 12 24 48 96, prop 1; 195 fins). The tie
     only has to empty the capacitor once, when the bit turns off, and at a quarter of the fins
     its time constant stays within about 20 ps.
   - Each tie's gate is driven by an inverter from the bit line (1-8 fins).
   - Capacitors resized to the step plus the tied node's load (fine0 0.868 -> 0.996 fF ...
     fine9 367.81 -> 373.43 fF, prop 0.740 -> 0.874 fF). Cfix 2326.3 -> 2309.2 fF, to hold band
     1 fine 511's capacitance (hand estimate from the bank header's per-fin loads, not measured).
   - Results:
     - tie30_511, 10.000 ns at the end of p2: -0.19 MHz.
     - tie30_511_p1, 9.620 ns mid p1: **-59.6 MHz** deepest, -43.7 MHz over 4 ns, vs kick
       -2.59 mV.
     - tie30_530, end of p2: -0.10 MHz.
     - tie15_511, 10.000 ns as sw rose into p1: -10.0 MHz, vs kick -0.58 mV.
   - A diagnostic with the tie gates driven from the deck, break before make (on 70 ps after the
     bit line falls, off 50 ps before it rises; not a design), still gave -52.2 MHz in p1 (vs
     kick -2.33 mV).
   - So the tie removes the floating nodes (the tied nodes sit at sw's mean, 66 mV; the p1 and p2
     runs end within 0.4 MHz of each other, against 1.2 MHz without the tie), but not the dip.
     That agrees with the cause above.
   - The tie also leaves the static step dependent on the wire load: a tied node's load sits on sw
     in full, where the floating one added its series remainder.
   - Cost: 33 devices (49 -> 82), about 5 fF more on sw from the ties' junctions, 17 fF of Cfix
     given back, and an overlap of bit switch and tie at every bit edge (driven by an inverter,
     the tie's dip was 7 MHz deeper than the diagnostic's).
   - Rejected as the fix.

2. **Bits re-timed to the discharge phase** (csw_bank_latch; the change that the runs argue for):
   each fine bit and prop passes a transmission gate while g2 is high (sw held at vss by Ns2).
   - A dynamic node holds the bit through p1, and two inverters drive the bit switch's gate. The
     last inverter has a twenty-fourth of the bit switch's fins, at least 1 (16 for fine9). One
     g2b inverter is shared.
   - The bit switches, the capacitors and Cfix are as they are. A bit then switches on or off
     only while sw is at vss, whenever the code lines change.
   - Code lines changed mid p1 (sw 133-136 mV):
     - lat30_511: 4.00396 (drifting) -> 3.98899 GHz, deepest -0.11 MHz, no vs kick.
     - lat30_530: -> 3.97385 GHz, -0.11 MHz.
     - lat15_511: 4.01553 -> 4.00365 GHz, step -11.89 MHz, -0.09 MHz.
     - Cycles lost -0.045, -0.043 and -0.036 (the step's own response, as in p2).
   - Low-power mode, 0.15 fF, code lines changed in p1 at 16.000 and 16.150 ns (sw 167 and
     171 mV; latlp1_511_*): 3.98305 -> 3.97064 GHz, step -12.41 and -12.40 MHz, deepest -0.04 MHz,
     no vs kick (the bank as it is: -73.5 MHz in p1).
   - With a settled start at 0.3 fF (step at 14.000 ns): 511 -> 526 -12.18 MHz and 530 -> 545
     -11.55 MHz (latS30_511, latS30_530; the bank as it is: -12.28 and -11.71), deepest -0.14 and
     -0.18 MHz. Fine 511 read 4.00126 GHz before the step, against 4.00110 GHz.
   - Cost: 68 devices (49 -> 117); no capacitance added on sw, so Cfix stays.
     - g2 carries 11 more 1-fin gates and the 2-fin g2b inverter (about 0.6 fF against 86 fF).
     - 11 transmission gates and the g2b inverter switch at fout/2 (power not simulated).
     - A code change now waits for the next p2, up to one switching period (0.5 ns at 4 GHz, 1 ns
       in the low-power mode), a delay that the loop model does not have.
     - A change that reaches a storage node just as g2 falls can still reach the bit switch at
       the start of p1 (the dead time is 27-34 ps). One change placed late in p2 (latE30_511:
       code lines at 9.640 ns, sw rose at 9.687 ns) gave -0.09 MHz. g2 was not recorded, so
       whether that change met the margin is not known.
   - Both trials move every figure of the benches that hold the bank (tuning, pushing, fll,
     ripple, loop, model parameters, power), so neither was put in the product.

**Not done.**
- The bank was not changed: the re-timed bits remain a trial, with no header, no tests and no
  bench run at other corners or temperatures (only the scratch runs above, at ss 105 C).
- The loop bench was not rerun with either trial bank. The loop's phase at its code change was
  not recorded. The model does not represent the packet. A model of it (a change that switches
  bits both off and on, falling in p1, draws the switched-off capacitance times vs once more) was
  not written.
- tt and ff, and tracking across a carry with the loop locked, were not run. The split of the
  floating nodes' relaxation between the off switch's conduction and its drain junction was not
  measured.
- The row stays missed at ss with doubled wires. With the wires as set it is met at every corner
  (the CI run of a80048a, 7.09 % at worst).

**Later (2026-12-22):** the bank now takes its word whole, in one discharge phase, so no bit
switches while Csw charges (cells/csw_bank.sp, "code capture"; docs/failures/bank-retimed-bits.md).
The carry bench (benches/carry.py) holds it at every corner with the wires as set. With every wire
load doubled (make wires2x on d73113a, 2026-12-22; docs/wires2x.md) this row read 4.186 / 14.11 /
9.482 % at tt / ss / ff, met; the carry rows were met there too.
