# The FLL's start from vctrl at 0 V, and the hold of vctrl that replaced freq_det's pull-down

**Seen:** freq_det's pull-down (nmos_lvt nfin 16, gate enb) emptied C1 while en was low: 0.366 to
0.004 V over 32 ns at tt. After en rose the detector's NMOS stayed on while the bank was idle, so
vs followed vctrl and the reference current charged both capacitors, about 32 pF, not C1 alone:
vctrl climbed at 44 mV/ns at tt and 32 mV/ns at ss -40 C (35 and 21 mV/ns below 0.1 V). The first
ADC clock edge came 5.1 ns after power-up at tt and 10.1 ns at ss -40 C; the clock was within 5 %
after 9.4 ns at tt and 14.9 ns at ss -40 C, after a 7 to 9 % overshoot (scratch decks on the
startup bench's circuit, schematic, 2026-12-21). The startup bench of the history (commit
5e0c0c3, "Start-up bench with ring5", and its failure note of then, "The ADC clock is not within
5 % of its settled frequency 10 ns after power-up") missed its rows at every point but ff 105 C.

**Cause:** the start is as fast as vctrl is near its own operating point when en rises. Near
4 GHz ring5 moves by about 60 GHz/V, so 5 % of the clock is about 3 mV of vctrl.

## The ideal hold (not a circuit)

With vctrl alone held at its operating point by an ideal source while en was low (the same scratch
decks, 2026-12-21, schematic): the clock was within 5 % of settled in 1.62 ns at tt and 1.32 ns at
ss -40 C, with no overshoot. Held 20 mV off: 1.8 to 3.2 ns, with a first period 21 to 39 % off.
bias_r restarts from its rails in about 0.1 ns and kicks vctrl by 6 to 7 mV.

## The circuits tried

Every run: scratch runs of the startup bench of commit 5e0c0c3 (benches/startup.py and
startup.sp of that commit, run outside the configuration on copies of the cells: the DCO with
its FLL closed, the divider and clk_buf on 20 fF, the corner's first 4 GHz code; power-up from
every node at 0 V with en rising at 0.6 ns, en low for 2, 8 and 32 ns from a running DCO, a 5 %
supply step, and a start from the ring's latched pattern with vctrl at 0.69 V; times in ns from
each event until the clock stays within 5 %, the limit 10 ns), or scratch decks on its circuit
(power-up alone, 12 ns; the start from the bias off: en rising 20 ns after the supply).
Schematic, 2026-12-21.

1. **The pull-down removed, a weak replica and a slow precharge (not kept).** A transmission gate
   (nfin 8) from vctrl to a diode of nmos_rvt nfin 8 fed 20 uA; a power-on pulse; a comparator
   (nmos_rvt nfin 2 on vctrl, 87.5 kohm load) and a pull-up of two pmos_lvt nfin 128 in series.
   Power-up at tt: 5.511 ns. The stack was weak and vs charged through Nm1 with vctrl (0.236 V at
   2 ns), then vctrl overshot to 0.381 V (the first periods at 4.8 to 4.9 GHz).
2. **One pmos_rvt nfin 256 as the pull-up (not kept).** Power-up at tt: 3.639 ns. The comparator's
   87.5 kohm and a NAND of nfin 2 on the pull-up's gate took about 95 ps, and vctrl overshot the trip
   by 34 mV to 0.388 V (the first periods at 5.4 GHz).
3. **A faster comparator (nmos_rvt nfin 8, 21.9 kohm) and a NAND of nfin 6; a replica of nfin 64
   at 160 uA (not kept; committed as a first step).** The startup bench at seven points:

   | point | power-up | en low 2 ns | 8 ns | 32 ns | supply step | latched |
   |---|---|---|---|---|---|---|
   | tt 25 C | 1.568 | 1.290 | 1.990 | 2.392 | 0.106 | 6.416 |
   | tt -40 C | 2.948 | 1.281 | 1.882 | 2.379 | 0.229 | 6.320 |
   | tt 105 C | 2.861 | 0.296 | 0.181 | 0.834 | 0.004 | 6.184 |
   | ss -40 C | 4.602 | 0.908 | 2.701 | 3.340 | 0.058 | none |
   | ss 105 C | 3.414 | 0.348 | 0.216 | 2.612 | 0.064 | none |
   | ff -40 C | 1.699 | 1.260 | 1.495 | 1.818 | 0.078 | 4.024 |
   | ff 105 C | 2.851 | 0.285 | 0.617 | 1.358 | 0.115 | 4.106 |

   Every en case within 10 ns; the latched start at ss -40 and ss 105 C missed as before (vctrl
   0.4046 and 0.3715 V at 10-11 ns, the FLL alone bringing it down from 0.69 V). Not kept for two
   faults found in scratch runs: the replica's feed switch (pmos_lvt nfin 4) limited its current,
   so it sat at 0.341 V at tt against 0.3667 settled (DC operating point, en low); and a start from
   the bias off (power-up with en low until 20 ns) left vs at 0.04 to 0.07 V, which Nm1 charged
   from C1 at the en rise: vctrl fell by 39 mV at ss -40 C and 85 mV at ff 105 C, 4.693 and
   2.912 ns to within 5 %. Its power-on pulse also had trial 4's fault (below): its pull-up acted
   below the window's lower trip during the pulse in every bench started under uic.
4. **The replica's feed switch of nfin 32, the precharge kept on about 1 ns after en rises, and a
   window (not kept).** The replica at 0.3614 V at tt; en delayed by an RC on enb (pc = NAND(por,
   en delayed)), so that the start from the bias off found the precharge still on while Nm1
   charged vs: 3.509 ns at ss -40 C; a second comparator at 4.5 uA a fin with a pull-down
   (nmos_rvt nfin 128), so that vctrl was put into a window around the replica's level while the
   power-on pulse or en low lasted. The startup bench:

   | point | power-up | en low 2 ns | 8 ns | 32 ns | supply step | latched |
   |---|---|---|---|---|---|---|
   | tt 25 C | 1.569 | 0.217 | 0.692 | 1.749 | 0.232 | 3.241 |
   | tt -40 C | 2.949 | 0.710 | 1.632 | 2.201 | 0.060 | 3.211 |
   | tt 105 C | 2.861 | 0.283 | 1.664 | 1.227 | 0.214 | 1.468 |
   | ss -40 C | 4.603 | 0.358 | 2.190 | 2.763 | 0.011 | 3.130 |
   | ss 105 C | 3.415 | 0.340 | 3.251 | 1.334 | 0.187 | 1.855 |
   | ff -40 C | 1.699 | 0.946 | 1.021 | 1.366 | 0.147 | 2.667 |
   | ff 105 C | 2.851 | 0.271 | 1.418 | 0.743 | 0.050 | 2.606 |

   Every case within 10 ns, the latched start too: under uic the power-on pulse starts at 0 V,
   so it was on in the latched run and its window pulled vctrl down from 0.69 V. Not kept for
   that reason: every other bench that starts the DCO by .ic under uic (tuning, fll, pushing,
   ripple, loop, model) would start inside the power-on pulse too, and its window would move
   any preset vctrl outside it (the band ends' 0.30 and 0.42 V) for about 5 ns.
5. **The window on en alone, a power-up trip far below every code's vctrl (not kept).** pe, the
   window's enable, high while en is low and about 1.4 ns after it rises (enb's RC, with a PMOS of
   nfin 16 that lifts it at once when en falls: of nfin 2 it reached only 0.23 V in the bench's
   0.6 ns of en low at power-up); the power-on pulse enables only a pull-up below a trip at 0.25 uA
   a fin (0.28 V at tt). The NOR of the pull-up's gate became an AND-OR-invert, whose PMOS of
   nfin 6 let vctrl overshoot to 0.374 V at tt (2.501 ns); of nfin 12, 1.578 ns. A PMOS load
   switch on por itself drew the power-up comparator's 16 uA until por had risen (7 to 9 ns): the
   fll bench at tt read freq_det's current 1.03091 mA against 1.02551 in the low-noise mode, over
   its 6.5-10 ns window. Its fll figures at tt (signoff sim): 100.864 MHz against 100.876 (tt -40
   C 101.419 against 97.389, tt 105 C 85.289 against 83.627: the fit's known spread with the
   step's phase, the 4 GHz frequency before the step 4.03260 against 4.03300 GHz). The tuning
   bench at tt (-40 and 105 C) read every figure within 0.2 points of before (below).
6. **Kept (cells/freq_det.sp; its header has the sizes, their reasons and the table of its
   runs):** trial 5 with the power-up comparator switched in its source by pa's sharp edge. The
   bench: power-up 1.832 to 4.160 ns, en low 0.274 to 2.831 ns, every case within 10 ns but the
   latched start at ss -40 and ss 105 C, which is the FLL's alone as with the pull-down.
7. **A power-up pull-down above every code's vctrl (not kept).** For the latched start (vctrl
   0.69 V, en high from t = 0, the power-on pulse on as in every start under uic): a fourth
   comparator at 12 uA a fin (nmos_rvt nfin 4, 7.3 kohm) switching the pull-down during the pulse
   through an OR-AND-invert. At ss 105 C (scratch deck) it took vctrl from 0.69 to 0.558 V in
   1 ns and stopped at its trip; the FLL then brought it to 0.406 V at 6 ns and 0.379 V at 8 ns:
   within 5 % of the bench's settled 4.02797 GHz from 9.614 ns, 0.4 ns inside the limit (the
   clock 4.5 % fast over 9-11 ns). Not kept: ten devices more for a start that ring5, which has
   no stable DC state, does not reach after power-up (a ring that stops later gets the watchdog's
   en low, whose window restarts it in 1.763 ns at ss 105 C and 4.116 ns at ss -40 C), and a trip low enough to do better
   would move the presets of the benches started under uic (the band tops' vctrl, up to about
   0.42 V). Not run at ss -40 C.

## The latched start with en high: a rail comparator on vctrl

**Seen:** from the ring's latched pattern with vctrl at 0.69 V and en high from t = 0 (the
supply at vdd), the ring ran at once at about 7 GHz and the detector alone brought vctrl down:
within 5 % of the settled clock in 6.413 ns at tt 25 C, 4.013 / 4.105 ns at ff -40 / 105 C, and
not within 12 ns at ss -40 and ss 105 C (the kept cell of trial 6, its table in freq_det's
header). The window's pull-down acts only while en is low and about 1.4 ns after it rises, and
the detector's net pull on C1 (16 pF) is its bank's excess current, about 25 to 50 mV/ns.

**Cause:** nothing but the detector pulls vctrl down with en high, and a trip inside the range of
the codes' vctrl (up to about 0.42 V, the band tops) would move the benches' presets.

Every run below: the latched run of the startup bench (benches/startup.py and startup.sp as the
start-up bench stands on its own branch, copied to a scratch folder and run outside the
configuration on copies of the cells; 12 ns from t = 0, judged against the settled frequency that
the same bench's chain run read on the cell of trial 6 at that point: 3.95157 GHz at ss -40 C,
4.02797 at ss 105 C, 4.01066 at tt 25 C), or DC scratch decks of the comparator and its gate
alone; schematic, 2026-12-21.

8. **A rail comparator with one load (not kept).** Nhc nmos_rvt nfin 1 (gate vctrl) on a resistor
   from vdd; its output cmph added to the pull-down's gate, pdg = not ((cmp2 or end) and cmph),
   so that the pull-down Npd2 is on while cmph is low, en high or low. 16 kohm: the trip (pdg
   through 0.35 V, DC sweep) 0.584 to 0.644 V over tt, ss -40, ff -40 and ff 105 C; vctrl 0.611 V
   at 1 ns, and the latched start 10.300 ns at ss -40 C, 10.884 at ss 105 C. 32 kohm: trip 0.478
   to 0.507 V (tt 25 / -40 / 105 C 0.494 / 0.492 / 0.493, ss -40 C 0.507, ff -40 / 105 C 0.479 /
   0.478; ss 105 C not read); vctrl 0.492 V at 1 ns, 0.471 at 2 ns, 0.412 at 5 ns at ss -40 C,
   and the latched start 7.030 ns at ss -40 C, 8.240 at ss 105 C. 28 kohm: 7.691 ns at ss -40 C.
   **Cause:** one fin of nmos_rvt changes its current only about twofold between 0.47 and
   0.55 V, so the pull-down weakens gradually as vctrl nears the trip and lets go there; the
   detector then has the last 90 to 130 mV at its own rate. A trip lower than about 0.47 V would
   reach the band tops (ff 105 C's was 0.438 V at 44 kohm).
9. **The rail comparator with a hysteresis.** The load split into Rh1 100 kohm and Rh2 47 kohm,
   Rh2 switched in by Nhsw (pmos_lvt nfin 2, gate pdg) while the pull-down is off: off, 32 kohm;
   on, Rh1 alone, so the pull-down stays on at full drive until vctrl is down to about each
   corner's 4 GHz vctrl. With Npdn3 of nfin 12: trip up 0.471 to 0.504 V, down 0.365 to
   0.406 V (DC sweeps); latched start 4.781 ns at ss -40 C (vctrl 0.481 V at 1 ns, 0.379 at
   2 ns, below the release by the gate's delay, 0.395 at 5 ns), 4.040 at ss 105 C, 3.728 at
   tt 25 C, and 2.751 to 4.781 ns over the startup bench's seven points. **Not kept as
   it stood, two faults:** (a) the pull-down's gate now falls through a stack of two, and the
   window's pull-down let go later in the 1.4 ns after an en rise: after the 32 ns en low vctrl
   lay up to 1.3 / 2.5 mV off the cell before's at ss -40 / 105 C, and that start took 2.952 /
   0.417 ns against 2.698 / 0.641 (the supply step at ss 105 C 0.107 against 0.047, at ff 105 C
   0.179 against 0.123, the 32 ns en low there 1.199 against 1.390); with Npdn3 of nfin 24,
   2.696 / 0.649 ns at ss -40 / 105 C. (b) The hysteresis is a latch between the trips, and
   under uic cmph starts at 0 V, its on state: the tuning bench's deck of tt 105 C band 0 fine 0
   run with vctrl preset at 0.45 V (inside the band; scratch) fell to 0.351 V at 1 ns against
   0.436 V with the cell before. At the bench's own preset (0.3853 V) it did not latch, but pdg
   rose to 0.32 V for about 50 ps (vctrl 0.3 mV lower; the tuning bench at tt on that cell read
   f_high 6.0704 GHz at -40 C against 6.0603 and its 105 C band 0 fine 0 point unsettled, 0.29 %
   drift against 0.14 %, every row met). Fix: a capacitor Ccm from cmph to vdd with ic = 0, so
   that a uic start begins off; with 5 fF that 0.45 V deck followed the cell before within
   0.1 mV, but cmph then rose slowly through Rh1 at the release, vctrl undershot to 0.328 /
   0.320 V and the latched start took 5.597 / 5.771 ns at ss -40 / 105 C; with 1 fF the deck
   still followed within 0.1 mV, and the latched start took 5.172 / 4.667 ns (undershoot to
   0.366 V at ss -40 C).
10. **Kept (cells/freq_det.sp; its header has the sizes, their reasons and the table of its
   runs):** trial 9 with Npdn3 of nfin 24, Ccm 1 fF, and Nhc of nfin 2 on Rh1 50 kohm and Rh2
   23.5 kohm (the same trips, twice the current, half the release's time constant): latched
   start 4.691 ns at ss -40 C, 1.635 at ss 105 C (latched runs alone); the 0.45 V tuning deck
   within 0.1 mV of the cell before.

## Not done

vs is not held while en is low: from a running DCO it keeps its charge (Nm1 is off), and only the
start from the bias off finds it low, which the window kept on after the en rise covers. The
replica follows the 4 GHz vctrl of each corner, not the code's own; only the corner's 4 GHz code
was run. The latched start from vctrl 0.69 V with en high from t = 0 is the rail comparator's
(trial 10); a ring that stops after power-up is also the watchdog's (en low for 32 ns), and that
start is the window's (freq_det's header).
