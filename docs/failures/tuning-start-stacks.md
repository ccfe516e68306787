# On the stacked FLL devices the tuning bench's runs do not settle: vctrl falls by tens of mV at the start

*A trial on bias_r and freq_det that was not landed: its cells, its figures and why it was not landed are in "The FLL's devices as stacks: pushing 0.036 %/% at worst, not landed" (fll-stacks-not-landed.md). The cells of main are the single devices.*

**Seen:** the tuning bench at ss and ff (signoff sim tuning --corner ss and --corner ff,
2026-12-22, schematic; bias_r and freq_det with the detector's and replica's devices as stacks of
nfin 12000 over 4000, the Rsw switches of nfin 4096 / 2048, the lp inverter of nfin 8) met every
row, but 14 / 14 / 16 / 12 of its closed-loop points at ss -40 / ss 105 / ff -40 / ff 105 C were
not settled within its 0.2 % (the window's halves), drifting by up to 1.72 / 1.42 / 1.84 / 1.64 %;
the CI run of d73113a on the cells before had 0 / 0 / 2 / 0, drifting by at most 0.11 / 0.09 /
1.11 / 0.17 %. range_high read 5.1543 GHz at ss 105 C (5.2572 before) and 7.0499 at ff 105 C
(7.1927), the band-0 fine-0 runs still rising.

**Run:** a copy of the bench's deck of ff 105 C band 0 fine 0 (preset vctrl 0.3834 V, 4.5 ns):
vctrl fell to 0.3581 V in the first 10 ps and to 0.3465 V by 0.2 ns, and p0 ran at 5.867 /
6.566 / 6.927 / 7.098 GHz over its four whole ns; the same deck on the cells before held vctrl
within 5 mV of the preset and ran at 7.121 to 7.201 GHz. With the stacks' inner nodes (p2, n1 in
freq_det, pm, nm in bias_r) given their operating points by .ic the run moved by less than 0.05 %
(5.870 / 6.564 / 6.927 / 7.098 GHz).

**Cause (likely, not isolated):** the charge of the larger devices' own internal nodes, which
start at 0 V under uic and which no .ic line reaches, against C1 (16 pF): the four FLL devices
hold 16000 fins a stack against 3200 before, with 300 fF of junction on vctrl against 80.

**Fix:** none on these cells yet. To try: the tuning bench's start with the FLL's devices at their
operating point (a short DC-held start before the run), or its runs longer; until then its band
ends' figures on these cells come from unsettled runs.

## The cause found, and two starts tried (2026-12-22, second attempt; not landed)

The same stacked cells (the netlist lines of fll-stacks-not-landed.md), now beside the crossing
clk_buf of main (bc8ac70 and after). Scratch decks and `signoff sim`, schematic.

**Cause:** the kit's BSIM-CMG devices (the OSDI model `bsimcmg_va`) carry an internal drain node
(`instance#di`; `display` lists it beside the thermal node `#t`). Under uic it starts at 0 V with
every node that no `.ic` names, and ngspice's `.ic` cannot name it: `v(n1#di)`, `v("n1#di")`,
`v(n1:di)` and `v(n1.di)` were each refused ("Please check line"). A lone nmos_slvt (ff 105 C
header) with its gate on 10 fF at an `.ic` of 0.300 V and its drain on 1 nF at an `.ic` of
0.400 V read its gate at 0.438 V at the first time point (1 fs) and 0.419 V from about 2 fs,
`n1#di` at 0.034 V against the drain's 0.400 V; with the gate's capacitor scaled to the fins,
nfin 2, 3200 and 12000 all settle at 0.419 V. So the devices' charge at the start is not that of
the `.ic` voltages, and the error grows with the fins: the stacks hold 16000 fins a device
against 3200. On the tuning deck of ff 105 C band 0 fine 0 (preset vctrl 0.38577 V) vctrl read
0.3709 V at the first time point and 0.3487 V at 0.2 ns, and p0 over 0.5 ns windows 5.064, 5.626,
6.063, 6.400, 6.649, 6.848, 6.966, 7.038 and 7.100 GHz over 4.5 ns.

**Tried, the stacks' inner nodes in the start's `.ic`** (pm, nm, p2 and n1 added to
benches/tuning.py OP_NODES, `signoff sim tuning --corner ff`): 16 of 26 points at ff -40 C and 16
of 20 at ff 105 C still drifted beyond SETTLE_TOL (up to -1.46 and +1.98 %). Its figures, from
those unsettled runs: range_low 2.7629 / 2.8377 GHz, range_high 7.1169 / 6.9989 GHz,
band_overlap 4.207 / 3.884 %, kdco_spread -13.607 / -16.872 %, clock_swing 101.33 / 101.00 %,
clock_duty 50.263 / 50.259 % (ff -40 / 105 C; main's cells in the CI run of d3c5738: range_low
2.7885 / 2.8803, range_high 7.1448 / 7.1792, kdco_spread -13.346 / -18.238).

**Tried, a start from the deck's own DC operating point** (`.tran` without uic; the `.ic` lines
hold vctrl and vs at their preset, the ring's pattern, the off bits, the code gates, the bias
nodes and the code lines, but not the nodes that a source drives, which made the operating point
NaN; freq_det's rail comparator held off, cmph at vdd, since an operating point may land in its on
state): on the ff 105 C band 0 fine 0 deck source stepping found it (the direct solution and
both gmin steppings failed) and p0 read 7.025, 7.213, 7.258, 7.264, 7.251, 7.237, 7.225, 7.228,
7.229 GHz, its window's halves 0.04 % apart. But on 8 of the 9 other decks tried (the typical
corner's band 2 fine 0 and 1023 at ff -40 and 105 C, ff -40 C band 4 fine 0, band 7 fine 1023 at
both ends, ff -40 C lp 1 band 4 fine 1023) the operating point failed (gmin stepping, source
stepping and the transient operating point), and the bench with this start (only the rail
comparator held beyond the template's lines) stopped at its first run at all six corner and
temperature points. Not kept: the start must solve at every point.

**For the record, not kept (a source on vctrl, which this bench gave up with ring5 and does not restore: tuning-start-kick.md):**
vctrl held at its preset through a switch of 1 ohm until 0.1 ns and released by 0.15 ns read
7.224, 7.242, 7.243, 7.232, 7.220, 7.213, 7.218, 7.221 GHz from 0.5 ns: the settled point is about
7.22 GHz. A preset raised by the start's pull instead (vctrl's `.ic` 30 and 37 mV above the
estimate, initial conditions only) ended at 7.175 and 7.213 GHz, the window's halves 0.28 % apart
with 37 mV: the start's tail is not a pure offset of vctrl.

**Still open:** a start that is consistent under uic on the stacks (longer sweep runs, about 9 ns
in place of 4.5 and 6, would settle them at about 30 one-core minutes more in CI; not run), or a
bench start that ngspice can solve at every point.

## Third attempt: the sweep's runs twice as long (2026-12-22; not landed)

The same stacked cells and main's tuning bench with its sweep and output-clock runs at 9 ns (from
4.5) and 10.5 ns below 3.4 GHz (from 6), the fine gain's and the low-power points as they are
(9 and 8.5 ns; benches/tuning.py RUN_S), `signoff sim tuning --corner ss,ff`, schematic, beside
`make wires2x`:

| point | range_low (GHz) | range_high (GHz) | band_overlap (%) | kdco_spread (%) | duty (%) | not settled within 0.2 % | one-core s |
|---|---|---|---|---|---|---|---|
| ss -40 C | 2.0609 | 5.3395 | 4.179 | 16.007 | 50.299 | none | 474.9 |
| ss 105 C | 2.1058 | 5.3310 | 4.035 | 11.748 | 49.774 | lp 1 band 1 fine 0 (+0.31 %) | 563.9 |
| ff -40 C | 2.7729 | 7.1927 | 4.233 | -13.654 | 50.286 | lp 1 band 4 fine 0 / 1023 (-1.17 / -0.75 %), band 3 fine 1023 (+0.21 %), band 2 fine 0 (-0.24 %) | 632.3 |
| ff 105 C | 2.8310 | 7.2090 | 3.984 | -16.928 | 50.188 | none | 445.0 |

So twice the run settles the sweep at three of the four points; the low-power mode's 4 GHz points
(8.5 ns, which make params reads at ff -40 C) still drift by up to 1.17 % at ff -40 C. The bench
took 35.3 one-core minutes at these four points against 21.3 on main's cells in the CI run of
082dfdd: about 20 more in CI, over 3 minutes of wall time. Not landed: the low-power points would
need longer runs too, and the other benches on the stacks (loop, ripple, model, carry, start-up,
offset, divider) and the model's parameters were not run.
