# The ring did not start in the ripple bench at tt -40 C: its latched state, every p_i equal to its n_i

**Seen:** in the CI run of a80048a (2026-12-20) the ripple bench at tt -40 C (the stretch row
ripple_cold) stopped after its first 14 ns preset run, preset_b2_f256.sp (band 2, fine 256,
static codes, `.ic` vctrl 0.35 V and vs 0.14 V, the ring's eight phases in the loop bench's
static pattern, uic), with "0 edges in the window: two periods at least are needed". p0 sat at
0.67 to 0.70 V from 0.5 ns to 14 ns; vctrl rose from 0.35 to 0.69 V and vs from 0.135 to 0.19 V:
the FLL saw no frequency. The same deck runs at tt 25 C, ss 105 C and ff -40 C (the loop bench)
and at ss -40 C (band 1, vctrl from 0.3325 V).

**Reproduced:** the CI run's deck, header and cells, run alone in ngspice (one thread, 37 s of one
core, 4693 time points as in CI), with every ring node, the footers' nodes, en, vctrl and vs
probed (schematic, 2026-12-20):
- en reaches 0.56 V by 21 ps and the enable node ven stays below 23 mV after 10 ps (0.097 V at
  2 ps): the enable and band switches are not the cause.
- In the first 20 ps p0 rises (its pull-up is not starved) while n0, which the static pattern puts
  in transition on the other side, only shares its charge with the footer node vs0 (0 V under
  uic) and stops at 0.54 to 0.57 V: the footer at vctrl 0.35 V at -40 C (pulled to 0.318 V at
  0.18 ns by the bias's start-up) barely conducts, so vs0 stays at 0.38 V and n0's pull-down
  has no gate drive left. The p ring meanwhile switches on (p1 falls to 0.34 V, enough for p2's
  pull-up, then p3 falls), and once p3 has fallen n0's pull-down is off and its pull-up on: n0
  goes back to vdd.
- From 0.2 ns the two rings carry the same pattern: the largest |p_i - n_i| is 0.18 V at 0.2 ns,
  under 10 mV from 0.46 ns, 0.1 mV at 1 ns. The ring rests with p0 = n0 = p2 = n2 high and p1 =
  n1 = p3 = n3 low (0.34 V at 1 ns, 0.11 V at 14 ns once vctrl has risen).

**Cause:** that resting pattern is a latched state of ring4 itself. For the common mode (p_i =
n_i) the crossing at the end (n3 drives p0, p3 drives n0) changes nothing, so the common-mode loop
has four inversions, an even number: a latch, not an oscillator. In a stage whose two outputs are
both low, both PMOS of the cross-coupled pair are on and pull against the two pull-downs; while
the footer sinks more than the pair sources, the stage stays low on both sides, and every stage's
input lies far from its threshold, so nothing in the ring has gain. The FLL, seeing no frequency,
raises vctrl, which strengthens the footers and deepens the latch (low level 0.34 V at vctrl
0.35 V, 0.11 V at 0.69 V).

The latch, ring4 alone (vctrl held by a source, started in the latched pattern with 10 mV of
differential offset at stage 0 (n0 10 mV below p0, n1 10 mV above p1), 5 ns, schematic,
2026-12-20; a scratch deck, not a bench): it stays latched, the offset decaying to under 1 mV, at
every corner and vctrl tried:

| corner | vctrl 0.30 | 0.35 | 0.39-0.40 | 0.45 | 0.55 | 0.70 V |
|---|---|---|---|---|---|---|
| tt -40 C, low level | 0.415 | 0.340 | 0.256 | 0.156 | 0.119 | 0.109 V |
| tt 25 C | 0.405 | 0.322 | 0.234 | 0.151 | 0.121 | 0.111 V |
| tt 105 C | 0.387 | 0.292 | 0.207 | 0.149 | 0.125 | 0.115 V |
| ss -40 C | 0.389 | 0.314 | 0.212 | 0.136 | 0.104 | 0.094 V |
| ss 105 C | 0.365 | 0.264 | 0.169 | 0.131 | 0.109 | 0.100 V |
| ff -40 C | 0.442 | 0.368 | 0.266 | 0.181 | 0.137 | 0.127 V |
| ff 105 C | 0.415 | 0.328 | 0.222 | 0.171 | 0.144 | 0.133 V |

(latched everywhere; the figure is the low stages' level). So the start decides: a start that
reaches the common mode before the differential mode has grown stays there. The bench's static
pattern is such a start at tt -40 C when vctrl begins near 0.35 V: its one transition needs a
starved fall on n0 against an unstarved rise on p0.

**The bench's second start, also stuck:** with the first fix alone (below, 1.), the preset runs
ran at tt -40 C (signoff sim, 2026-12-20) but the ripple run read "0 output edges in the
window": the preset-phase and ripple decks (the loop bench's loop_deck) had latched too, from
vctrl 0.3854 V. In those decks the co-simulated logic's outputs reach their drivers only at about
1.01 ns (prop_drv crossed vdd / 2 at 1.012 ns in both the preset-phase and the ripple run of tt
25 C of that signoff sim, whatever the reference's delay: 1.0 and 4.4 ns): for the first ns en is low, the footers are open,
freq_det pulls vctrl down (0.385 to 0.339 V at tt -40 C in that run) and the static pattern
relaxes towards the common mode (the preset-phase deck run alone with its vctrl held, scratch:
p1 and n1 at 0.44 to 0.48 V, within 4 mV of each other, at 0.1 to 1.0 ns).
When en rises the ring resolves into oscillation or into the latch; at tt -40 C with vctrl pulled
down, into the latch.

**A bench start tried (on a branch of benches/ripple.py, not kept; benches/loop.py and the cells unchanged):**
1. A band's first preset run starts vctrl at the tuning bench's reading for 4 GHz at the corner's
   process and temperature (benches/dco_closed.py start_vctrl: 0.3875 V at tt -40 C, 0.373 V at
   tt 25 C, 0.347 V at tt 105 C), vs at vdd / 5 as before; the second run starts from the first's
   settled state, as in the loop bench. The CI deck with vctrl from 0.3875 V (scratch, tt -40 C):
   the ring runs from the first ns, 4.25 GHz over 10-14 ns, vctrl settled at 0.3885 V; from
   0.37 V it runs too; from 0.35 V it latches (the CI run).
2. The preset-phase and ripple decks hold vctrl and vs at the preset through 1 ohm until 1.5 ns
   (after en has reached the ring), released with 0.1 ns and removed at 2.5 ns, as the tuning
   bench holds them (a stimulus of the deck on the FLL's two state nodes, not part of the IP).
   The preset-phase deck of tt -40 C (scratch, 8 ns): vctrl stays at 0.3848 V or above over the
   first 2 ns, the ADC clock runs at 4.0 GHz from 2 ns, vctrl 0.3856 V at 6-8 ns; with the
   tuning bench's own shorter hold (to 0.3 ns) it ran too, but vctrl fell to 0.363 V by the time en
   rose.
3. The preset-phase run must show the ADC clock within 5 % of 4 GHz after 10 ns, or the bench
   stops before the 80 ns ripple run (the stuck run of item 2 had passed on spurious feedback
   edges and cost 147 s of CPU more).

**With that start** (`signoff sim signoff/oscsampclk.toml ripple --corner tt -j 2`, schematic,
2026-12-20; limit 30 ps):

| tt | dj_pp_ps | margin | tone_pp_ps | preset | phase error over the window | one-core minutes |
|---|---|---|---|---|---|---|
| -40 C | 13.093 | 16.9 ps | 8.372 | band 2 fine 565, vctrl 0.3854 V | -3.0 to +8.9 ps | 7.35 (441.1 s) |
| 25 C | 11.334 | 18.7 ps | 5.992 | band 2 fine 611, vctrl 0.3681 V | -18.5 to -8.6 ps | 7.03 (421.9 s) |
| 105 C | 16.200 | 13.8 ps | 5.583 | band 2 fine 685, vctrl 0.3418 V | -20.5 to -5.7 ps | 5.31 (318.8 s) |

No cycle slip, the fine code within 1 LSB of the preset, cal_fail low. At tt 25 C the preset is
the CI run's to the digit (band 2 fine 611, vctrl 0.3681 V); the figure moved from 8.12 to
11.33 ps (and from 15.3 to 16.2 ps at 105 C) with the loop decks' new start: the reference's
delay, so the phase at which the bang-bang limit cycle meets the ripple, changed (4.92 against
4.40 ns). These are deterministic jitter of noiseless runs, not random jitter.

**Does the product stay stuck?** The DCO in the analog top (the CI run's preset deck with its
`.ic` lines taken out or replaced; band 2 fine 256 at tt, band 1 fine 256 at ss; scratch decks,
schematic, 2026-12-20):
- Power-up, every node from 0 V (uic), the supply ramped over 0.5 ns, en rising at 1.0-1.1 ns,
  vctrl from the FLL's own start at 0 V: the ring starts at tt -40 C (vctrl about 0.30 V at
  7-10 ns; 4.25 GHz at 10-14 ns), ss -40 C (1.25 GHz at 10-14 ns, 2.5 GHz at 12-14 ns, vctrl
  still rising) and tt 25 C (4.25 GHz at 10-14 ns).
- After en has been low long enough (every ring node high, as ring4 leaves them with en = 0,
  vctrl and vs at 0 V), en rising at 0.1-0.2 ns: the ring starts at tt -40 C (4.5 GHz at
  10-14 ns), ss -40 C (4.5 GHz at 14-16 ns) and tt 25 C (4.5 GHz at 10-14 ns).
- From the latched state of the CI run at 14 ns (vctrl 0.69 V, vs 0.19 V), tt -40 C, en low from
  time zero: low for 4 ns, vctrl only falls to 0.51 V (freq_det's pull-down takes about 44 mV a
  ns), the low nodes rise to 0.51 V on both sides alike (p1 - n1 under 1 mV), and when en returns
  the ring is latched again within 0.2 ns, vctrl back at 0.69 V by 16 ns. Low for 20 ns (vctrl
  down to 0.20 V at 10-14 ns): the ring starts after en returns, 4.5 GHz at 34-36 ns. The same
  20 ns at ss -40 C (from vctrl 0.66 V; 0.30 V at 10-14 ns) and tt 25 C (from 0.69 V; 0.23 V at
  10-14 ns): the ring starts again at both, 4.0 GHz at 34-36 ns, vctrl 0.4038 and 0.3723 V.

So the product starts from its own power-up and from a long en low at the corners run, but the
latched state is a stable state of ring4 at every corner, and nothing in the design leaves it: the
FLL answers a stopped ring by raising vctrl to 0.69 V, where the latch is deepest, and a short en
low (4 ns) does not take it out. A start that reaches the common mode before the differential
mode (a bench's `.ic`, or in the product any event that leaves both rings alike with vctrl still
high: a short re-enable, a supply step) stays there until en has been low for some 20 ns. That is
a product weakness; whether a supply event can reach the latch was not simulated.

**Product fix proposed (not made: a change to ring4 moves every bench's figures):**
- A start-up recovery: the logic would see a stopped ring as a one-sided detector (fb has no
  edges, so sgn does not change; expected, not simulated) with the band search at its fastest
  band; at that point (or on cal_fail) it holds en low for at least 8 reference cycles (32 ns,
  more than the 20 ns that recovered at tt -40 C, ss -40 C and tt 25 C) and starts again. Cheap, no change to the ring's figures; it needs a run at ss and ff and a case in the
  self-checking SystemVerilog bench.
- In the ring, a start pattern set by en (small switches that put stage 0 in one differential
  state while en is low) only helps if the start from it is sure: the static pattern here is such
  a state, and it latched at tt -40 C from vctrl 0.35 V. So it would go with the recovery, not
  replace it.
- Trials in ring4 alone (scratch, tt -40 C, the latch test above): the cross-coupled pair at
  nfin 2 leaves the latch at vctrl 0.35 V (the ring runs at 2 GHz) but not at 0.39, 0.55 or
  0.70 V; at nfin 3 it leaves it at 0.35 and 0.39 V but not at 0.55 or 0.70 V; a second,
  NMOS cross-coupled pair per stage (nfin 1, sources on the stage's footer node) leaves it at
  0.35 and 0.39 V but not at 0.45 V and above. None of them holds where the FLL takes a stopped
  ring (0.69 V); their cost in speed and noise was not simulated; none is proposed alone.

**The hold at the other corners (scratch, not the bench):** the CI run's preset-phase decks of ss
105 C (vctrl 0.36641 V) and ff -40 C (0.37226 V) with the hold of item 2, 24 ns each: the ADC
clock at 4.0 GHz from 2 ns in both, vctrl within 1 mV of the preset from 4 ns, no stop on a small
step.

**Why the bench start was not kept:** its second part is a behavioural hold on the FLL's two state nodes, the kind of stimulus that the tuning bench is still to lose (docs/failures/tuning-start-kick.md), and it would hide the weakness above from the one bench that met it; it also needed a copy of the loop bench's calibration with a start argument. The ripple bench stays as it was: at tt -40 C it still gives no figure, now for a cause found. The repair belongs in the product (the recovery or the ring above) and was not built.

**Not done:** the ripple bench at ss and ff on the tried start; the ss -40 C figure's own
problem (a preset code 0.2 % off from a second preset run still settling) was not looked at,
though with the tried start the preset's first run would start at ss -40 C from 0.4085 V (the CI
deck from there, scratch: vctrl 0.4038 V settled from 7 ns, against the 0.3325 V start of CI); no
cell was changed; the recovery in the logic was not built or simulated; whether a supply step can
put the running ring into the latch was not simulated. benches/loop.py keeps its own start: its
rows are met, and its decks have the same 1 ns of en low at the start (the co-simulated logic's
outputs reach their drivers about 1 ns after time zero).

**Kept from this:** the loop and ripple benches' preset-phase runs now check that the ADC clock
runs within 5 % of 4 GHz after 10 ns (benches/loop.py check_running) before the reference is
placed from the feedback's edges: a latched ring, whose divider's stray start-up edges could
still place it, stops the bench there. Every preset-phase run of the CI run of a80048a and of the
doubled-wire run of eca986d reads 3.980 to 4.001 GHz by that check (their data read again,
2026-12-20).
