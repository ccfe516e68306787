# The FLL's devices as stacks: pushing 0.036 %/% at worst, not landed

**Aim:** supply pushing (benches/pushing.py: the DCO with its FLL closed at 4 GHz, vdd x 0.99,
1.00 and 1.01) at most 0.1 %/% at every corner and both temperature ends, against 0.1073 to
0.1928 %/% on the single 20 nm devices (the CI run of 2d2ca6f, schematic; the row's limit is 0.2).

**Tried (2026-12-22, schematic, signoff sim of single benches):** in bias_r and freq_det, each of
the four FLL devices (the replica's diodes Nmp and Nmn, the detector's Nm2 and Nm1) as a stack of
two 20 nm slvt devices, nfin 12000 at the drain end over nfin 4000 at the source end (the equal
pair of 6400 and other ratios are in fll-stack-ratio.md, with the DC model that chose this one);
bias_r's Rsw switches four times wider (Nhp nfin 4096, Nlpw nfin 2048) with Rswh / Rswl 128.8 /
256.9 ohm so that Rsw_eff and the frequency of each code stay where they were; the lp inverter
that drives Nhp of nfin 8 (from 2). The netlist lines, as run:

```
bias_r:   Ninp_lp / Ninn_lp nfin=8
          Nmpa pm  vgp vr  vdd pmos_slvt l=20n nfin=4000    Nmpb vgp vgp pm vdd pmos_slvt l=20n nfin=12000
          Nmna vgn vgn nm  vss nmos_slvt l=20n nfin=12000   Nmnb nm  vgn vsw vss nmos_slvt l=20n nfin=4000
          Rswh vsw h1 {128.8*rfac}   Nhp  h1 lpb vss vss nmos_lvt l=20n nfin=4096
          Rswl vsw h2 {256.9*rfac}   Nlpw h2 lp  vss vss nmos_lvt l=20n nfin=2048
freq_det: Nm2a p2 vgp sp vdd pmos_slvt l=20n nfin=4000      Nm2b vctrl vgp p2 vdd pmos_slvt l=20n nfin=12000
          Nm1a vctrl vgn n1 vss nmos_slvt l=20n nfin=12000  Nm1b n1 vgn vs vss nmos_slvt l=20n nfin=4000
```

(junctions by the project's rule, 17 nm on the stacks' inner nodes pm, nm, p2 and n1, each with
its wire load).

**What the benches read** (main's single devices in brackets, the CI run of 2d2ca6f):

| bench | point | stacks | single devices |
|---|---|---|---|
| pushing (%/%) | tt 25 / -40 / 105 C | 0.0266 / 0.0259 / 0.0119 | 0.1347 / 0.1570 / 0.1197 |
| | ss 105 / -40 C | 0.0359 / 0.0271 | 0.1607 / 0.1928 |
| | ff -40 / 105 C | 0.0172 / 0.0144 | 0.1377 / 0.1073 |
| fll (MHz) | tt 25 / -40 / 105 C | 88.195 / 99.141 / no figure | 89.766 / 100.525 / 94.497 |
| | ss 105 / -40 C | 44.054 / 53.587 | 46.729 / 54.765 |
| startup, worst case (ns) | tt 25 / -40 / 105 C | 4.139 / 3.808 / 3.932 | 3.608 / 3.477 / 3.431 |
| | ss 105 / -40 C | 4.526 / 5.203 | 4.486 / 4.690 |
| tuning, range_high (GHz) | ss -40 / 105 C | 5.1638 / 5.1543 (unsettled) | 5.2055 / 5.2572 |
| tuning, range_low (GHz) | ff 105 C | 2.8377 (unsettled) | 2.8853 |
| tuning, kdco_spread (%) | ss -40 / ff 105 C | 16.167 / -16.817 | 18.386 / -18.162 |

About 118 one-core minutes in all. gm/I stayed within 1.5 %, gds/I fell to about a quarter, the
detector's relative current noise rose 0.2 dB (.noise), the current fell 2.6 %; the bias nodes'
gates grew from 229 to 825 fF (vgp) and 271 to 992 fF (vgn), time constants 81 / 99 ps against
23 / 27.

**Why it was not landed:**
1. The fll bench at tt 105 C gave no figure: its fit at 3 GHz in the low-noise mode left 5.1 % of
   the step against the fit's 5 % (fll-fit-tt-hot-stacks.md), so the row fll_hot would fail.
2. The tuning bench's runs did not settle: 12 to 16 points a temperature drifted beyond its
   0.2 %, up to 1.8 %, where the single devices had 0 to 2 (vctrl fell about 25 mV in the first
   10 ps of a run: tuning-start-stacks.md). Its range figures above come from unsettled runs.
3. The FLL's bandwidth fell 2 to 11 % a mode (the single devices' output conductance was part of
   the loop's restoring current): fll_bandwidth at doubled wire loads read 30.114 MHz at ss on the
   single devices against 30, so that margin would be gone (not run at 2x).
4. Not run on the stacks: the loop, ripple, model, offset, divider and carry benches, and the
   model parameters (make params), so model_params is unknown; the ripple row may move (vs
   follows the supply by 0.303 to 0.321 of it against 0.293 to 0.314, and CL's 0.36 split to vdd
   was not set again).

**Next:** find what pulls vctrl at a run's start (the bias nodes' charge under uic, or the inner
nodes; a short start with the FLL's devices held at their operating point would tell), read the
fll step at tt 105 C with the second-order fit forced, and give C1 about 6 % less for the
bandwidth (an estimate, not run). Then the whole set of benches, make params and the doubled
wires. The pushing figures above show that the stacks reach the aim by a factor of about 3.

## Second attempt (2026-12-22): the start's cause found, not landed

The same cells beside main's crossing clk_buf. The tuning bench's drifting runs come from the kit's
devices' internal drain node (`instance#di`), which starts at 0 V under uic and which no `.ic`
can name; the stacks carry five times the fins of the single devices, so the start's error on
vctrl is about five times as large (tuning-start-stacks.md, "The cause found"). Neither the
stacks' inner nodes in the `.ic` nor a start from the deck's DC operating point (which failed to
solve at 8 of 9 decks) settled the runs. The fll bench at tt now fits at all three temperatures
(84.592 / 93.268 / 83.996 MHz, 0.7 to 6.4 % under main's; fll-fit-tt-hot-stacks.md). About 26
one-core minutes of bench runs (629 s for the tuning bench at ff -40 and 105 C, 941 s for the fll
bench at tt's three temperatures; the tuning run at every corner that stopped at its first runs
took under a minute) and a few more of scratch decks. Pushing was not run again. Main keeps the single devices; the
pushing aim (0.1 %/%) stays open with the best figure 0.0359 %/% of the first attempt's cells
and 0.1836 %/% (ss -40 C) on main's (the CI run of d3c5738).

A third attempt (the tuning bench's sweep runs twice as long on these cells) settled the sweep at
three of four points, its low-power 4 GHz points not: tuning-start-stacks.md, "Third attempt".
