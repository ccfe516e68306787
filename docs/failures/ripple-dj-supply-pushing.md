# 5 mV of 50 MHz supply ripple gave twice the deterministic jitter allowed: the bias's supply share charged CL out of the loop's current

**Seen:** the ripple bench (benches/ripple.py: the whole transistor loop with the logic
co-simulated, locked from a locked preset at the tracking gains, 5 mV amplitude of 50 MHz on the
analog top's vdd, the ADC clock's TIE over two ripple periods after one period of settling) read,
against the row's 30 ps, with CL (16 pF) all on vss:

| corner | dj_pp_ps | tone_pp_ps | TIE's phase against sin(2 pi 50 MHz t) | phase error at the detector |
|---|---|---|---|---|
| tt | 60.94 | 59.96 | -17 degrees | -30.9 to +26.0 ps |
| ss | 63.44 | 59.75 | -28 degrees | -3.7 to +53.6 ps |
| ff | 55.76 | 53.26 | -11 degrees | -16.7 to +35.4 ps |

Nearly all of it is the ripple's tone: what the fitted tone, offset and trend leave is 1.3 to 2.5 ps
peak-to-peak. No cycle slipped, the fine code stayed within 1 LSB of the preset, and the
feedback at the detector carries the same modulation (52 to 57 ps peak-to-peak), so it is the
ring's phase and not the output buffer's delay. The phase error left the loop bench's 25 ps lock
window at every corner. The bang-bang loop (2 to 6 MHz) does not act at 50 MHz.

**First reading (wrong):** the ring's own supply sensitivity, passed by the FLL's high-pass at
50 MHz / bandwidth. It was a reading of the phases, not a run, and it does not hold: with the
ripple on ring4's supply alone the DCO moved by 9.4 ps, not 60.

**Cause, measured** (the DCO with its FLL closed, the deck of the pushing bench with 5 mV of
50 MHz on the supply of some blocks only, tt 25 C, schematic): the ripple on the whole DCO gave
1.32 %/% and 59.9 ps TIE peak-to-peak; on bias_r and freq_det only 1.07 %/% and 48.8 ps; on ring4
only 0.21 %/% and 9.4 ps; on the divider and clk_buf only 1.8 ps; on csw_bank only 0.1 ps; with
the FLL opened (vctrl held) 27.2 ps; with an ideal current sink in place of the bias (a diagnosis
only) 12.2 ps. bias_r's current is (vdd - the sum of its diodes' Vgs) / the sum of its
resistors, so its VR and Vsw, and the detector's vs that copies Vsw, follow the supply: Vsw moves
by 0.289 to 0.316 V for 1 V of vdd (low-noise mode; operating points at vdd and 1.01 vdd at tt,
ss and ff, each at -40, 25 and 105 C; 0.325 to 0.343 V/V in the low-power mode). Their ratio does
not move, so the settled frequency does not follow the supply (pushing bench: 0.133 %/% at tt),
but CL must be charged as vs follows, and that charge comes out of the switched-capacitor
current, which the loop reads as a frequency error: the phase moves by CL vs(t) / I_F, a TIE
of CL x 2 x 0.29 x 5 mV / 1 mA = 46 ps peak-to-peak by hand.

**Tried:**
- A supply-independent (beta-multiplier) bias, three cuts: it took 1 to 4 ns to start, and the
  tuning rows (22 closed-loop runs of 4.5 to 8.5 ns from a preset) broke. Not kept.
- CL split, 0.30 of it to vdd through 5 ohm, the rest to vss: 16.7 / 14.8 / 16.2 ps at tt / ss /
  ff in the ripple bench, 60.2 ps at ss -40 C. Not kept.
- A matching 16 pF on bias_r's Vsw (so that the replica's current carries the same charge as the
  detector's): not built; Vsw's node is about 90 ohm, so the bias would start in several ns from
  the benches' 0 V start.
- CL referred to a node that moves as vs does (a copy of the replica's Vsw): not built; a preset
  vs (every bench starts the FLL from its preset vs and vctrl) leaves such a CL charged by the
  preset, not where the loop runs.

**Fix:** freq_det's CL split into CLb = 0.36 CL (5.76 pF) to vdd and CLa = 0.64 CL (10.24 pF) to
vss. A share s of CL on vdd moves with vs when s equals the bias's supply share, and needs no
charge; the share is 0.29-0.32 at all nine corner and temperature points, and 0.36 (a little
more) also takes out part of the ring's own supply sensitivity that the FLL passes, which acts on
the phase the same way. CLb carries an initial condition (ic = 0.13 V - vdd) so that the benches'
uic start from a preset vs is not lifted by the supply's step: without it the ripple bench read
19.7 ps at tt and 378 ps at ss, a drifting phase from a preset code about 1 % off
(docs/failures/cl-supply-plate-uic-start.md). The DCO deck above (ripple on the whole DCO, TIE
of p0 over one ripple period after 10 ns, at the typical corner's 4 GHz codes; schematic,
2026-12-20) read:

| CLb / CL | tt 25 C | ss 105 C | ff -40 C | ss -40 C |
|---|---|---|---|---|
| 0 (CL on vss) | 52.8 ps | | | 89.5 ps |
| 0.30 | 12.5 ps | | | 20.2 ps |
| 0.36 | 8.9 ps | 10.0 ps | 8.6 ps | 10.8 ps |
| 0.42 | 9.7 ps | | | |

The ripple bench on the fixed cells (signoff sim, one corner a run, 2026-12-20, schematic; the
row asks at most 30 ps):

| corner | dj_pp_ps | tone_pp_ps | phase error at the detector in the window | one-core minutes |
|---|---|---|---|---|
| tt (25 C) | 9.85 | 7.42 | -13.0 to -4.6 ps | 11.2 |
| ss (105 C) | 8.26 | 6.89 | -3.1 to +4.0 ps | 10.1 |
| ff (-40 C) | 9.82 | 7.32 | -8.1 to +0.5 ps | 13.7 |
| ss at -40 C (`--at temp=-40`) | 72.92 | 10.56 | +36.3 to +96.3 ps | 11.0 |

No cycle slip; the fine code within 1 LSB of the preset. At ss -40 C the tone is 10.6 ps, but
the phase drifts by 60 ps over the 40 ns window: the DCO runs 0.2 % below 4 GHz (3.992 GHz over
the run) from a preset code that the bench reads over 7-14 ns of its two 14 ns preset runs, and
at ss -40 C the second of them (band 1, fine 768) is still rising there (3.7307 GHz at 10-11 ns,
3.7385 at 13-14 ns). The same deck with the cells of before (CL all on vss, no junctions) drifts
the same way (3.7307 and 3.7385 GHz), so it is the preset's run length at that temperature, not
the split; the tracking gains (4/256 LSB a reference cycle) take back about 0.2 LSB over the
window. Not changed here (the preset is benches/loop.py's); the row is judged at tt, ss and ff.
The other temperature ends (tt at -40 and 105 C, ff at 105 C) were not run. The earlier trial's
60.2 ps at ss -40 C (CL split 0.30, above) may be the same drift; its tone is not on record.

The same cells in the other benches (signoff sim, 2026-12-20): tuning at tt, ss and ff (both
temperatures each) met every row within 0.05 % of the figures before; fll at tt 102.9 MHz (the
least of 3.0 and 5.0 GHz in both modes; 203.0 / 146.1 MHz at 4 GHz); pushing at tt 0.130 %/%.
fll and pushing were not run at ss and ff on these cells.

Left: the settled pushing (0.130 %/% at tt) is the detector PMOS's drain following vdd while the
ring holds vctrl; a cascode there would need the headroom that the vctrl window does not have at
the range's ends (not tried).
