* ring5: five-stage pseudo-differential current-starved ring oscillator, the DCO's core.
*   Two rings of five inverters, p0->p1->p2->p3->p4->p0 and n0->n1->n2->n3->n4->n0, each closed
*   on itself (no crossing at the end), coupled stage by stage by a cross-coupled PMOS pair between
*   p_i and n_i. Each stage's two pull-downs share one starving footer whose gate is vctrl (higher
*   vctrl -> more current -> faster). rband<1:0> adds footer width in every stage to move the
*   free-running range by bands.
*
* Ports
*   vdd, vss   supply and ground
*   en         1 = run; 0 opens the common footer switch and the ring stops (all nodes high)
*   vctrl      control voltage from freq_det
*   rband0..1  band of the ring's free-running range: binary code 0..3, each step adds footer
*              width (code 1 is the logic's default and is used in every measurement below;
*              bit=1 -> faster)
*   p0..p4     ring phases of the p ring (p0 clocks tspc_div2 and feeds clk_buf's inb)
*   n0..n4     ring phases of the n ring (n0 feeds clk_buf's in); in the runs below n_i ran in
*              antiphase to p_i (see "Start"), ten phases in all
*   p0..n4 carry their own wire load here (the ring's loop nets), plus 0.2 fF each.
*
* Topology (per stage i, i-1 taken modulo 5): main inverters p(i-1)->p(i), n(i-1)->n(i), each a
*   pull-up stack of two PMOS (inside node up_i / un_i, each with its wire load) and one pull-down
*   NMOS; PMOS pair p(i)<->n(i); pull-down sources on vs_i; footer vs_i -> ven (gate vctrl); band
*   footers vs_i -> rb0/rb1 (gate vctrl) with shared switches rb0/rb1 -> ven (gates rband);
*   ven -> vss through the enable switch. 58 devices.
*
* Why there is no stable DC state: a DC state has p_i and n_i at fixed levels. Write them as a
*   common part (p_i + n_i)/2 and a differential part p_i - n_i. Around each closed loop of five
*   inverters (the p ring, the n ring) either part sees five inversions: an odd count, so neither
*   the common mode nor the differential mode has a consistent static pattern, and the pair (which
*   only acts between p_i and n_i of one stage) adds no inversion around the loop. ring4, closed
*   crossed at the end (n3->p0, p3->n0), gave the differential mode five inversions but the common
*   mode four: "every p_i equal to its n_i, the stages alternately high and low" was a stable DC
*   state of ring4 at every corner (docs/failures/ripple-cold-ring-start.md). What the pair does
*   here: it couples p_i to n_i so that the two rings run locked, and in every run below they ran
*   in antiphase (p0 against n0 correlation -0.93 to -0.996 over the last 2 ns); that they cannot
*   lock in phase is not shown, only that they did not in these starts.
*
* Every gate is 20 nm (the kit's rule GATE.W.1): a longer channel is a series stack of 20 nm
*   devices, and less flicker comes from more fins.
*
* Junctions (the project's one rule for every cell): each source and drain is a diffusion
*   nfin x 27 nm wide (the model card's fpitch), 34 nm long at an unshared end and 17 nm on the
*   inside node of a pull-up stack (the only shared nodes here; every other source and drain is
*   counted unshared, the larger figure); asej/adej = nfin * 27n * L, psej/pdej = nfin * 27n + 2 L.
*   They add about 0.021 fF a fin of drain at 0.7 V (0.064 fF for 3 unshared fins on nmos_lvt,
*   from ngspice's show, as for ring4's identical stage): on each ring node 8 fins of drain
*   (pull-up 4, pull-down 3, pair 1), about 0.17 fF, beside the 0.2 fF load, the 0.15 fF wire and
*   0.27-0.50 fF of gates over the swing (the next stage's 4 + 3 fins and the pair's 1).
*
* Sizes (the stage is ring4's; only the stage count and Cl changed)
*   pull-up pmos_lvt, a stack of two l=20n nfin=4 (up_i, un_i inside): the unstarved rising edge
*     is set by this device, so its flicker reaches the frequency directly; nfin=3 stacks were
*     too weak in ring4 (5.2 GHz at ss 105 C at vctrl 0.43 V and flat there).
*   pull-down nmos_lvt one l=20n nfin=3: in series with the starving footer, which sets the
*     falling edge's current; a switch in its linear region. A stack of two here (with the
*     pull-up and pair stacked too) saturated ring4 at 3.9 GHz at ss 105 C
*     (docs/failures/ring-stacked-everywhere.md).
*   cross-coupled pmos_lvt one l=20n nfin=1: about half the pull-up stack's drive; the pair sets
*     how hard p_i and n_i are pulled apart. A full cross-coupled inverter pair in ring4 only
*     moved a strength ratio there (the latch stayed a solution); in this ring the latch is gone
*     by the loop's inversion count, so the small pair is kept.
*   footers nmos_rvt l=20n nfin=6 (+2 for rband0, +4 for rband1) per stage: the rvt threshold puts
*     the needed vctrl at 3-5 GHz at about 0.30-0.42 V over PVT, inside the detector's window
*     (lvt needed 0.27-0.36 V in ring4, below the window at ff 105 C). Kept at ring4's width so
*     that vctrl against frequency stays where the FLL and every bench's preset found it; the
*     speed lost to the fifth stage is given back by Cl (below) instead.
*   one footer per stage: a single shared footer left ring4's low level at 0.2-0.34 V.
*   band switches nmos_lvt nfin=8/16, enable nmos_lvt nfin=24: a few mV drop at 130 uA.
*   Cl 0.2 fF per node (ideal, cfac): five stages of ring4's 0.5 fF ran about 17 % slower at a
*     given vctrl (3.41 GHz at tt 25 C, 0.37 V, against ring4's 4.12); with 0.2 fF the frequency
*     against vctrl is within 6 % of ring4's at every point of the table below (up to 5.6 % faster
*     at ss -40 C), so the FLL finds each frequency within a few mV of where it found it with
*     ring4. 0.3 fF was 3-9 % slower than
*     ring4 (table below): every vctrl the FLL needs 5-10 mV higher than with ring4, and at
*     ss 105 C the fastest band's 5.2 GHz near 0.415 V against the window's top near 0.47 V.
*
* Free-running frequency against vctrl (scratch decks: this ring with tspc_div2 on p0 and clk_buf
*   into 20 fF, vctrl held, rband=1, 4 ns from the ten-phase start pattern, read over the last
*   2 ns; schematic, 2026-12-21; not a bench of the project), GHz at vctrl 0.34 / 0.37 / 0.40 /
*   0.43 / 0.47 V (stop: swing under half the supply in the last 2 ns); ring4's figures from its
*   own header (same deck kind, 2026-12-20) in the last column, at 0.34-0.43 V:
*                 Cl 0.2 fF (kept)               Cl 0.3 fF                      ring4 (0.5 fF)
*     tt 25 C   2.50 / 4.21 / 6.09 / 7.64 / 8.75   2.32 / 3.91 / 5.65 / 7.11 / 8.16   2.46 / 4.12 / 6.00 / 7.64
*     ss -40 C  stop / 2.17 / 4.12 / 6.00 / 7.42   stop / 2.00 / 3.78 / 5.52 / 6.85   stop / 2.07 / 3.90 / 5.79
*     ss 105 C  3.07 / 4.29 / 5.38 / 6.10 / 6.58   2.82 / 3.95 / 4.97 / 5.64 / 6.10   2.95 / 4.15 / 5.28 / 6.05
*     ff -40 C  1.83 / 3.78 / 6.33 / 8.91 / 11.19  1.72 / 3.55 / 5.93 / 8.35 / 10.51  1.87 / 3.82 / 6.36 / 9.04
*     ff 105 C  4.76 / 6.41 / 7.98 / 9.14 / 9.98   4.47 / 6.02 / 7.50 / 8.61 / 9.40   4.85 / 6.53 / 8.20 / 9.49
*   At vctrl 0.30 V (Cl 0.2 fF): ff 105 C 2.85 GHz, ss 105 C 1.69 GHz, tt 25 C, ss -40 C and ff
*   -40 C stop.
*   Cl 0.5 fF (ring4's, not kept), the same deck and points: tt 25 C 2.04 / 3.41 / 4.94 / 6.24 /
*   7.18, ss -40 C stop / 1.73 / 3.24 / 4.75 / 5.93, ss 105 C 2.43 / 3.41 / 4.31 / 4.91 / 5.31,
*   ff -40 C 1.55 / 3.18 / 5.27 / 7.42 / 9.38, ff 105 C 3.98 / 5.36 / 6.70 / 7.71 / 8.43 GHz.
*
* Start (the same scratch deck, 4 ns, vctrl held; tt, ss and ff each at -40 and 105 C, 42 runs,
*   schematic, 2026-12-21): from every node at 0 V (uic, no .ic), from every ring node and stack
*   node at vdd, from the old latched pattern (p_i = n_i, the stages alternately 0 / vdd / 0 /
*   vdd / 0), exactly and with n_i 10 mV above p_i, at vctrl 0.69 V (where the FLL takes a stopped
*   ring) and at 0.37 V, the ring ran at every point, at the same frequency from every start to
*   within 0.06 % (the window's halves within 0.06 %), with p0 and n0 in antiphase: correlation
*   of p0 with n0 -0.93 to -0.94 at tt / ss / ff -40 C and 0.37 V (2.17-3.78 GHz), -0.98 to
*   -0.99 at 105 C and 0.37 V, -0.995 to -0.996 at 0.69 V (7.19 GHz ss 105 C to 12.88 GHz ff -40
*   C), over the last 2 ns. From the latched pattern at 0.69 V the correlation over 0.25-0.50 ns
*   was already -0.99 to -1.00 at every point. ring4 in the same kind of deck stayed latched at
*   tt 25 C from that pattern with 10 mV of offset at 0.37 and 0.55 V.
*   Ten-phase start pattern for a bench's .ic (one stage in transition starts it): p0=0 p1=vdd
*   p2=0 p3=vdd p4=0, n0=vdd n1=0 n2=vdd n3=0 n4=vdd.
*
* Design history (of this ring; ring4's own history is in git, cells/ring4.sp, and in
*   docs/failures/ring-*.md)
*   - ring4 (four stages closed crossed, 47 devices): a stable latched state at every corner
*     (docs/failures/ripple-cold-ring-start.md); pairs of other sizes and an NMOS pair moved
*     where the latch holds but none removed it at 0.45 V and above.
*   - five of ring4's stages, no end crossing, Cl 0.5 fF: no stable DC state, but about 17 %
*     slower at a given vctrl (table above) -> Cl 0.3 fF: still 3-9 % slower than ring4 -> Cl
*     0.2 fF (this cell). The trials are in docs/failures/ring-five-stage.md.
*
* Runs of this ring (signoff sim, one bench at one corner, schematic, 2026-12-21; the limits in
*   brackets):
*   tuning, the bench still with ring4's hold on the FLL's state nodes (the deck of the commit
*   that brought this ring in, before the hold was removed), against the CI run of 14e63d6 on
*   ring4 (docs/datasheet.md) where it gives the point:
*     tt 105 C: f_low 2.4546 GHz (<= 3; ring4's header 2.446), f_high 6.1101 GHz (>= 5; 6.110),
*       overlap 4.049 % (>= 3), fine gain -3.12 % (+-20), swing 100.56 % (>= 90), duty 53.05 %
*     ss -40 C: f_low 2.0358, f_high 5.209 GHz (CI 5.1768), overlap 4.121 % (CI 4.046), fine gain
*       18.523 % (CI 18.539), swing 100.82 %, duty 52.47 %
*     ff 105 C: f_low 2.8839 GHz (CI 2.8857), f_high 7.1859 GHz, overlap 4.024 %, fine gain
*       -18.19 %, swing 100.88 %, duty 54.305 % (CI 54.665: 0.36 points more margin)
*     the slowest point (ff 105 C band 7 fine 1023) at vctrl 0.301 V, 62 mV above the window's
*     bottom (vs + 2kT/q); the fastest (ss -40 C band 0 fine 0) 119 mV below its top; every sweep
*     point in regulation at the three.
*   tuning without the hold: see docs/failures/tuning-start-kick.md ("Without the hold, ring5")
*   tuning with the long runs (no hold, the bias from 0 V; the sweep's points 9 and 10.5 ns, the
*   fine gain's 12 and 10 ns, 1.3 times at ss):
*     tt -40 C: f_low 2.3699 GHz, f_high 6.0785 GHz (CI 6.0747), overlap 4.096 % (CI 3.991),
*       fine gain 1.642 %, swing 101.18 %, duty 52.18 %
*     ss -40 C: f_low 2.0346 GHz, f_high 5.2247 GHz (CI 5.1768), overlap 4.089 % (CI 4.046), fine
*       gain 18.376 % (CI 18.539), swing 100.75 %, duty 52.54 %
*     ff 105 C: f_low 2.8826 GHz (CI 2.8857), f_high 7.2067 GHz, overlap 4.019 %, fine gain
*       -17.533 %, swing 100.84 %, duty 54.308 % (CI 54.665); the slowest point (band 7 fine 1023)
*       at vctrl 0.3007 V, 62 mV above the window's bottom
*     one-core seconds (tuning_runs.txt): tt -40 C 735, ss -40 C 892, ff 105 C 735 (with the hold
*       330-552 s at the three points above)
*     not run with it: tt 105 C, ss 105 C, ff -40 C (tt 105 C ran without the hold at the runs'
*     old lengths only: docs/failures/tuning-start-kick.md)
*   tuning as committed (the supplies, the code lines and bias_r's and freq_det's nodes started at
*   their operating point by .ic; the sweep's points 4.5 and 6 ns, the fine gain's 12 and 10 ns):
*     ff 105 C: f_low 2.8837 GHz, f_high 7.1938 GHz, overlap 4.004 %, fine gain -17.593 %,
*       swing 100.86 %, duty 54.291 %; 592 one-core seconds
*     ss -40 C: f_low 2.0325 GHz, f_high 5.2206 GHz, overlap 4.090 %, fine gain 18.421 %,
*       swing 100.828 %, duty 52.468 %; 681 one-core seconds
*     tt -40 C not run at these lengths (docs/failures/tuning-start-kick.md, "The bias started at
*       its operating point")
*   fll (bw_mhz, the least of 3.0 and 5.0 GHz in both modes; >= 30): tt 100.876 MHz (CI 98.643;
*     4 GHz 181.2 / 117.6 MHz low-noise / low-power), ss 44.526 MHz (CI 45.353; 4 GHz 102.8 /
*     67.8), ff 157.547 MHz (4 GHz 408.8 / 160.8), each at the corner's own temperature
*   pushing (<= 0.2 %/%): tt 0.1400 (CI 0.1371), ss 0.1621 (CI 0.1688), ff 0.1393 (CI 0.1348), each at the corner's
*     own temperature
*   ring5's supply current at 4 GHz (the fll bench's block currents, lp 0 / lp 1): tt 0.0505 /
*     0.0501 mA, ss 0.0435 / 0.0432 mA, ff -40 C 0.0612 / 0.0606 mA, against ring4's 0.0483, 0.0422
*     and 0.0573 mA in lp 0 (the CI run's block powers over the supply): 3-7 % more
*   model bench at tt (estimates from .noise and impulse sensitivity): jitter low-noise 3.1097 ps
*     (<= 5; CI 3.101), low-power 4.3557 ps (<= 10; CI 4.3902); power 2.4035 / 1.7039 mW; bw
*     2.9713 / 2.2816 MHz, bw_l 5.0306 / 3.9838 MHz; 1125 one-core seconds. Its model_params row
*     read 18.79 % (<= 10: fll_bw lp0 181.2 against the committed 215.3 MHz, parameters of ring4)
*     and self_adjust 163.5 % (+-25), both missed until model/params are made again on ring5;
*     self_adjust's cause was not looked at.
*
.subckt ring5 vdd vss en vctrl rband0 rband1 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4
* stage 0
Nmpp0a p0 p4 up0 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmpp0b up0 p4 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmpn0 p0 p4 vs0 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_up0 up0 vss {cwire}
Nmnp0a n0 n4 un0 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmnp0b un0 n4 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmnn0 n0 n4 vs0 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_un0 un0 vss {cwire}
Ncp0 n0 p0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn0 p0 n0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf0 vs0 vctrl ven vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nb00 vs0 vctrl rb0 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb10 vs0 vctrl rb1 vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vs0 vs0 vss {cwire}
* stage 1
Nmpp1a p1 p0 up1 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmpp1b up1 p0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmpn1 p1 p0 vs1 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_up1 up1 vss {cwire}
Nmnp1a n1 n0 un1 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmnp1b un1 n0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmnn1 n1 n0 vs1 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_un1 un1 vss {cwire}
Ncp1 n1 p1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn1 p1 n1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf1 vs1 vctrl ven vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nb01 vs1 vctrl rb0 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb11 vs1 vctrl rb1 vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vs1 vs1 vss {cwire}
* stage 2
Nmpp2a p2 p1 up2 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmpp2b up2 p1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmpn2 p2 p1 vs2 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_up2 up2 vss {cwire}
Nmnp2a n2 n1 un2 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmnp2b un2 n1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmnn2 n2 n1 vs2 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_un2 un2 vss {cwire}
Ncp2 n2 p2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn2 p2 n2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf2 vs2 vctrl ven vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nb02 vs2 vctrl rb0 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb12 vs2 vctrl rb1 vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vs2 vs2 vss {cwire}
* stage 3
Nmpp3a p3 p2 up3 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmpp3b up3 p2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmpn3 p3 p2 vs3 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_up3 up3 vss {cwire}
Nmnp3a n3 n2 un3 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmnp3b un3 n2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmnn3 n3 n2 vs3 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_un3 un3 vss {cwire}
Ncp3 n3 p3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn3 p3 n3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf3 vs3 vctrl ven vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nb03 vs3 vctrl rb0 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb13 vs3 vctrl rb1 vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vs3 vs3 vss {cwire}
* stage 4
Nmpp4a p4 p3 up4 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmpp4b up4 p3 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmpn4 p4 p3 vs4 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_up4 up4 vss {cwire}
Nmnp4a n4 n3 un4 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmnp4b un4 n3 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmnn4 n4 n3 vs4 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw_un4 un4 vss {cwire}
Ncp4 n4 p4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn4 p4 n4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf4 vs4 vctrl ven vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nb04 vs4 vctrl rb0 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb14 vs4 vctrl rb1 vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vs4 vs4 vss {cwire}
* band switches and enable
Ns0 rb0 rband0 ven vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cw_rb0 rb0 vss {cwire}
Ns1 rb1 rband1 ven vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Cw_rb1 rb1 vss {cwire}
Nen ven en vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Cw_ven ven vss {cwire}
* ring nodes: wire load and the ideal load capacitor
Cw_p0 p0 vss {cwire}
Cl_p0 p0 vss {0.2f*cfac}
Cw_p1 p1 vss {cwire}
Cl_p1 p1 vss {0.2f*cfac}
Cw_p2 p2 vss {cwire}
Cl_p2 p2 vss {0.2f*cfac}
Cw_p3 p3 vss {cwire}
Cl_p3 p3 vss {0.2f*cfac}
Cw_p4 p4 vss {cwire}
Cl_p4 p4 vss {0.2f*cfac}
Cw_n0 n0 vss {cwire}
Cl_n0 n0 vss {0.2f*cfac}
Cw_n1 n1 vss {cwire}
Cl_n1 n1 vss {0.2f*cfac}
Cw_n2 n2 vss {cwire}
Cl_n2 n2 vss {0.2f*cfac}
Cw_n3 n3 vss {cwire}
Cl_n3 n3 vss {0.2f*cfac}
Cw_n4 n4 vss {cwire}
Cl_n4 n4 vss {0.2f*cfac}
.ends

