* csw_bank: the switched-capacitor DAC Csw of the frequency-locked loop.
*   Csw is charged from vs (phase p1) and emptied to vss (phase p2) once per period of phi
*   (fout/2), so it draws I_F = Csw * vs * fout / 2 from vs. In the low-power mode (lp=1) it is
*   switched once per two periods of phi (phib divided by 2 inside), which halves I_F exactly as a
*   capacitor of Csw/2 would, while the bias doubles R0 and Rsw: the frequency stays the same.
*   This replaces a halved capacitor array: splitting every bit in two would need 14 more switches
*   and half LSBs of 0.35 fF that the 0.15 fF wire load on each bit node would swamp.
*
* Ports
*   vdd, vss          supply and ground
*   vs                the detector's switched-capacitor node (its ripple capacitor is in freq_det)
*   phi, phib         fout/2 and its complement from tspc_div2
*   lp                1 = low-power mode (switching rate halved)
*   band0..band2      Csw MSBs, binary, band step 472 fF (about 11.8 % of Csw; band 0 fastest ..
*                     band 7 slowest)
*   fine0..fine9      Csw LSBs, binary, LSB 0.70 fF (about 0.0175 % of f, 0.7 MHz at 4 GHz)
*   prop              proportional-path unit, 0.5775 fF step (about 0.015 % of f, 0.60 MHz at 4 GHz)
*   en                the bias enable (1 = on): while en = 0 the code gates are open
*   upd               the logic's code-update flag (rtl/oscsampclk_ctrl.sv): it toggles at every
*                     edge of the logic at which a code can change, with the codes
*   (en and upd are two ports beyond the blocks page's list: the capture below needs them)
*   Direction: bit = 1 connects its capacitor: more Csw, LOWER frequency, for band, fine and prop.
*
* Topology
*   clock select: TG mux ck = phi (lp=0) or q4 = phib/2 (lp=1, 9-device TSPC); ckb = not ck;
*   non-overlap with tapered drivers: p1 = NOR(ckb, g2), g1 = buffer(p1) -> gate of Ns1;
*   p2 = NOR(ck, g1), g2 = buffer(p2) -> gate of Ns2. Each NOR reads the other side's switch
*   GATE (after its buffer), so a switch turns on only after the other's gate is low: the dead
*   time is one NOR and two inverter delays, and no buffer skew can make the phases overlap.
*   Ns1 vs -> sw (gate g1), Ns2 sw -> vss (gate g2), Cfix sw -> vss;
*   code capture (fine0..9 and prop; band is switched directly, it changes only in the band
*   search): the word must change whole and only while Csw is discharged (p2). A bit that
*   switches while Csw charges from vs (p1) draws a charge packet, and a major carry taken bit by
*   bit in two switching periods holds for one period a word that is neither the old nor the new
*   one (docs/failures/bank-retimed-bits.md). So every bit's switch gate is loaded through its own
*   transmission gate from the bit's pin, and all eleven gates open at once on ld, which is high
*   only inside one p2:
*     cks = not phib, through three inverters (a phi-rate clock in both modes, which loads phib
*       by one minimum inverter and phi not at all);
*     s1, s2, s3: three inverting TSPC flip-flops on cks, upd -> s1 -> s2 -> s3 (s1 and s2 are
*       the synchroniser: upd is asynchronous to phi, and s1 has a phi period to resolve);
*     x = xnor(s2, s3) (transmission gates), high for one phi period after s2 has changed, buffered
*       by two inverters (xw);
*     ld = p2 & xw, or 1 while en = 0 (an AOI21 on p2, xw and not en, and an inverter).
*   p2 (the NOR, before its gate buffers) falls first of the bank's signals at the end of p2, so
*   ld ends before g2 falls and before g1 rises, and xw's rising edge (a phi edge plus the
*   flip-flop, the xnor and two inverters) comes after p2's fall: no runt of ld at the end of the
*   p2 before the window. In the low-noise mode (ck = phi) the window holds exactly one p2; in
*   the low-power mode (p1 and p2 each one phi period, their edges on phi's falling edges) xw's
*   edges fall mid-phase and ld holds the first or the second half of one p2. Why not a
*   synchroniser on g1/g2: in the low-power mode they run at fout/4, and two stages and the load
*   would take up to 16 / fout, over the 4 ns reference period for N <= 16 at 3 GHz; the next
*   update would then fall inside a load. Why not retime each bit: its own latch takes the word
*   inside its own aperture (the same note). Why not a fixed phase of phi or of fb: the updates
*   come on the reference, which slips against phi in acquisition.
*   Latency from upd's edge: the wait for cks (0 to 1 phi period), one period through s2, then
*   ld in the p2 right after s2's edge: ld rises 1.5 to 2.5 phi periods after upd (one more if s1
*   resolves late; the carry bench read 0.79 to 1.35 ns at 3.8 to 4.1 GHz), and the new word acts
*   from the p1 after it, 2 to 3 phi periods after upd (the loop model's 2.5). Bounds: the codes must have settled when ld opens, at least
*   one phi period after upd's edge (364 ps at 5.5 GHz; the logic launches upd and the codes at one
*   edge, flow/constraint.sdc), and ld must close before the next update, at most 4 phi periods
*   after upd (2.96 ns at 2.7 GHz, 8 / f) against the reference's 4 ns.
*   Code gate (2 devices a bit): a transmission gate from the pin to q<bit>, the gate of the bit's
*   switch, open while ld; the switch's gate (and its wire) holds the bit between loads. It is a
*   dynamic store, refreshed at every load, once a reference cycle while en = 1 (upd toggles at
*   every edge of the logic). It cannot drift to a wrong word: between loads the pin holds either
*   the stored bit or, from an update until its load (at most 4 phi periods), the bit about to be
*   loaded, so the gate's leakage pulls q<bit> only toward the next word. Measured drift of a
*   0.2 fF gate node (a 1-fin switch and its wire) through the off gate with 0.735 V across it at
*   ff 105 C, rvt: 40 mV in 1 ns, 53 mV in 4 ns (lvt 63 / 134 mV: scratch deck, schematic,
*   2026-12-22), against the switch's threshold of about 0.3 V. A static latch a bit (C2MOS, 10
*   devices) did the same in the first scratch decks and made the DCO decks 1.9 times dearer a
*   time point (214 devices in the bank); these gates, 1.3 times (126 devices; the start-up bench's
*   latched deck, old and new bank side by side, 23.3 / 29.4 s of one core).
*   each bit: capacitor sw -> b_x and switch b_x -> vss (gate = q<bit>, the latched bit; band's
*   gates are the band pins). An off bit leaves b_x
*   floating: its capacitor in series with the node's wire and junction load remains, so each
*   capacitor is sized C = (s + sqrt(s^2 + 4 s Cp)) / 2 for a step s with Cp = 0.15 fF (wire)
*   + 0.011 fF/fin (the off switch's drain without junctions) + the drain junction below,
*   0.01367 fF/fin + 0.033 fF: Cp = 0.183 fF + 0.0247 fF/fin.
*
* Junctions (the project's one rule: a diffusion is nfin x 27 nm wide and 34 nm long at an
*   unshared end, 17 nm on the inside node of a series stack; area nfin * 27n * L, perimeter
*   nfin * 27n + 2 L; asej/psej the source's, adej/pdej the drain's). Shared (17 nm): sw (Ns1's
*   source and Ns2's drain, the vs -> sw -> vss stack), o1 and o2 (the NORs' pmos stacks), dx1,
*   dx2, dx3 (the TSPC divider's stacks); every other end is unshared (34 nm: no drain is taken as
*   merged with a neighbour's, the larger load). What they add, nmos_lvt at tt 25 C by ngspice's
*   ac analysis of one device's drain at 0, 0.065 and 0.13 V (Simpson mean over the bank's swing):
*   nfin 1: 0.0113 fF without, +0.047 fF at 34 nm, +0.030 fF at 17 nm; nfin 100: 1.128 fF, +1.400 /
*   +1.362 fF; nfin 2048: 23.10 fF, +28.03 / +27.56 fF. So sw carries 62.0 fF more (Ns1 34.4, Ns2
*   27.6 fF), each off bit's node about 0.0137 fF/fin + 0.033 fF more (bband2 +28 fF), every
*   capacitor is resized for its step with the new Cp, and Cfix gives back the 62.0 fF at sw and
*   the 57.7 fF that the off bits' series loads (C Cp / (C + Cp), all bits) add: the base
*   capacitance, and so every band, stays where it was to first order. Ns1's drain adds about
*   35 fF on vs (beside freq_det's ripple capacitor); the drivers' drains add about 3 fF on each
*   of g1 and g2 (224 fins, against 108 and 86 fF of gate) and 0.05 to 0.3 fF on the small nodes
*   (not sized for: the drivers were kept).
*
* Sizes (the FLL was scaled by 16 for noise: the detector current is ~1 mA in the low-noise mode,
*   against 65 uA before; every capacitor and switch here is 16 times the earlier bank's, and
*   the fine code has 10 bits of a quarter of the earlier scaled LSB)
*   Csw ~4 pF at 4 GHz (fout = 2/(Rsw Csw), Rsw 125 ohm in bias_r): the switched-capacitor phase
*     noise of the paper (Jang et al., "A Noise Reconfigurable All-Digital Phase-Locked Loop Using
*     a Switched Capacitor-Based Frequency-Locked Loop and a Noise Detector", Section III,
*     eq. (34)) falls with the detector current I = Csw Vsw f / 2 at a fixed VR and Vsw; a hand
*     evaluation of (34) (300 K, m = 1.2, gamma = 2/3, VR 0.12 V, Vsw 0.13 V, 4 GHz) gives
*     -71.3 dBc/Hz at 1 MHz for 65 uA (the earlier 250 fF bank), -80.1 for 0.5 mA, -83.1 for
*     1 mA. The earlier bank's estimate, 8-14 ps rms over 100 kHz-100 MHz with the phase loop,
*     missed the specification's 5 ps; 16x (about 2.5 ps estimated) fits, with 1.4 mW for the
*     detector and its replica against the 20 mW power row. 8x (0.5 mA, about 3.5 ps by the
*     same estimate's 1/sqrt(I) scaling) was rejected: it leaves little of the 5 ps for the ring's
*     and the reference's own noise. These jitter figures are estimates, not simulated.
*   Ns1 nmos_lvt nfin=2560, Ns2 nfin=2048 (16x 160/128): the earlier 160/128 fins were below
*     60 ohm against 250 fF, so these are below 4 ohm against 4 pF, and the node settles to < 0.1 %
*     in a phase at 5 GHz. Measured at tt 25 C, 4.96 GHz (band 1 fine 174): g1 high 174 ps, dead
*     time 27 ps, g1 rise 21 ps (10-90 %); sw is within 1 uV of vss at the end of p2 and follows vs
*     within 0.45 mV through p1 (a ~7 ps lag behind vs, which rises at 62 mV/ns as the detector
*     recharges CL). At ss 105 C (0.665 V), 4.95 GHz (band 0 fine 157): g1 high 166 ps, dead time
*     34 ps; sw follows vs within 0.5 mV from mid-phase to the end of p1 (the exponential part has
*     died; the lag of a ~10 ps time constant remains) and is within 7 uV of vss at the end of p2
*     (0.005 % of vs). The earlier nfin 40/24 (150-400 ohm against 250 fF) left a 50 ps time
*     constant and made the low-noise mode 4.5 % slower than the low-power mode.
*   gate drivers: the switch gates are 108 fF (Ns1; 0.042 fF/fin for nmos_lvt and 0.023 fF/fin for
*     pmos_lvt, measured at tt) and 86 fF (Ns2), 16x what the earlier NOR gates (nmos 6 / pmos 14
*     stacked) drove in about 10 ps. NOR 6/14 -> inverter nmos 12 / pmos 16 (0.9 fF input) ->
*     inverter nmos 96 / pmos 128 (7.0 fF input): fan-outs about 1.5, 8 and 15 (108 fF); the final
*     inverter has 16 times the earlier NOR's drive for the 16x load. The NOR alone on 108 fF
*     (fan-out ~190) would have edges of ~160 ps by the earlier 10 ps scaled 16x (not simulated),
*     most of a 200 ps phase at 5 GHz; one large inverter after the NOR would load the NOR 12x
*     more than before and slow it in turn.
*   bit switches nmos_lvt, about one fin per fF, as in the earlier bank (whose bits settled with
*     time constants below 5 ps):
*     band 512/1024/2048 (16x 32/64/128); fine0..9 1 2 3 6 12 24 48 96 192 384 (fine9 as 16x the
*     earlier fine7 of the same capacitance share); prop 1.
*   capacitors (ideal, cfac), from the step formula above (with the junctions' Cp) for steps of
*     0.70 fF * 2^k (fine) and 472 fF * 2^k (band): fine 0.868 1.603 3.037 5.914 11.660 23.150
*     46.128 92.083 183.992 367.810 fF, band 484.48 968.79 1937.41 fF, prop 0.740 fF (0.5775 fF
*     step), Cfix 2326.3 fF (the 2446 fF that set 4.0 GHz at band 2 fine 598 at tt 25 C without
*     junctions, less the 62.0 + 57.7 fF that they add; 2336 fF, the earlier 146 fF x 16, put
*     fine 600 at 4.113 GHz). Without junctions the capacitors were fine 0.835 .. 362.722 fF,
*     band 477.71 955.28 1910.41 fF, prop 0.794 fF.
*   band step 472 fF (16x 29.5 fF) and fine range 1023 x 0.70 = 716 fF: the band step must span
*     3-5 GHz across rfac*cfac from 0.855 to 1.155 while the fine range exceeds it by >= 3 % of
*     the capacitance at 3 GHz (16x the earlier plan's 43 fF range would be 688 fF; the 0.70 fF
*     LSB adds 28 fF of overlap). The earlier 19-20 fF step with a 25.5 fF fine range gave 1.8 %.
*   fine LSB 0.70 fF, 10 bits: 0.0175 % of f per LSB, a quarter of the earlier 0.07 %, for a
*     finer integral path; the 8-bit code at 16x would be 2.69 fF (2.8 MHz) per LSB.
*   ck buffers and TG nfin 4: they drive the two NOR inputs as before. lp divider nfin 1-2: it
*     runs at fout/4 into a small load.
*   capture: cks chain nfin 1, 1, 2 (it drives the three flip-flops' clocked gates, about 0.5 fF);
*     the flip-flops, the xnor and its first buffer nfin 1; xw's buffer, the AOI21 and ld's
*     inverter nfin 2 (ld and ldb each carry the eleven code gates, about 0.7 fF);
*     code gates rvt (the lower leakage, above) nfin 8 / 4 / 2 for fine9 / 8 / 7 (switch gates
*     of about 16 / 8 / 4 fF, 0.042 fF a fin) and 1 for the rest (2 fF or less): fine9's gate
*     reached mid-swing 27 to 29 ps after ld rose, fine0's 1 to 5 ps (tt, ff -40 C).
*     Scratch decks (the DCO with its FLL closed, benches/dco_closed.sp, fine 511 <-> 512 with upd,
*     schematic, 2026-12-22): tt 25 C 4.07 GHz, ss 105 C 4.02 and 5.16 GHz, ff -40 C 3.83 GHz in the
*     low-noise mode, tt in the low-power mode: every bit changed at one ld inside one p2, 1.1 to
*     1.3 ns after upd at about 4 GHz; xw rose 39 (ff) to 77 ps (ss) after p2 fell, and ld fell
*     25 (ff) to 35 ps (ss) before g1 rose. The carry bench (benches/carry.py: twenty phases of
*     phi and four steps at the synchroniser's aperture, at every corner) is the product's check;
*     its figures are in signoff/oscsampclk.toml's comment at the bench. Not run: the other ratios.
*
* Design history (closed-loop bench, low-noise mode unless noted)
*   - earlier bank (250 fF at 4 GHz, 8-bit fine), small switches: lp/hp frequency 3.781/3.962 GHz
*     (tt band 3 fine 128) -> big switches: 3.641/3.631 GHz; then 3.986/4.017 GHz at tt band 2
*     fine 157 (-0.8 %), 2.771/2.829 GHz at ff 105 C band 7 fine 255 (-2.0 %); Kdco 2.84 MHz per
*     LSB at tt 25 C (2.34-3.35 over corners, -17.8/+18.1 %); band overlap 3.35-7.5 %.
*   - rescaled by 16 for noise (this bank), bench tuning at tt, ss, ff, each at -40 and 105 C:
*     f_low 2.03-2.87 GHz, f_high 5.17-7.18 GHz, least band overlap 3.99-4.06 %, fine gain at
*     4 GHz 0.584-0.837 MHz/LSB against 0.705 at typical (-17.2 % at ff 105 C, +18.6 % at ss
*     -40 C: docs/failures/tuning-kdco-ss-cold.md), every point in regulation (least vctrl
*     headroom 52 mV, ff 105 C low-power mode). 4 GHz at band 2 fine 598 (tt 25 C), band 1 fine
*     515 (ss 105 C), band 4 fine 202 (ff -40 C). Low-power mode about 1 % slower at a code.
*   - prop unit read from the bank's charge (benches/tuning_prop.sp): 0.794 fF gives
*     0.0157-0.0191 % of Csw at tt 25 C, +0.042-0.043 ps, 0.68 MHz at 4 GHz (fine LSB 0.705 MHz).
*   - prop step 0.66 -> 0.5775 fF (0.875 of it) with the junctions: the loop model's sweep of
*     the prop step (model/loop.py design(), estimates) put the low-noise bandwidth with eq. (34)
*     read as the one-sided S_phi at 6.148 / 6.266 / 6.249 MHz (tt / ss / ff, worst of eight
*     seeds) on 0.66 fF, over 6 MHz, and both readings 12.5 % or more inside 2-6 MHz at every
*     corner, mode and seed at 0.875 of the step.
*   - this bank (junctions, resized capacitors, Cfix 2326.3 fF, 0.5775 fF prop step), tuning bench
*     (signoff sim, schematic, 2026-12-20) at tt, ss, ff, each at -40 and 105 C: f_low 2.03-2.87
*     GHz (worst 2.871 at ff 105 C, limit 3.0), f_high 5.18-7.17 GHz (worst 5.183 at ss -40 C,
*     limit 5.0), least band overlap 3.98-4.08 % (3.981 at ff 105 C), fine gain at 4 GHz
*     -17.2 % (ff 105 C) to +18.8 % (ss -40 C) against typical; every sweep point in regulation
*     (least headroom 52.0 mV, ff 105 C low-power mode). 4 GHz at band 2 fine 556 / 672 (tt -40 /
*     105 C), band 1 fine 437 / 525 (ss), band 4 fine 197 / 342 (ff): within about 16 LSB
*     (0.3 %) of the bank without junctions (598 at tt 25 C, 515 at ss 105 C, 202 at ff -40 C,
*     tt's 25 C code interpolated here). Prop step at the 4 GHz band, low-noise mode:
*     0.0370-0.0375 ps at tt, 0.0433-0.0442 at ss, 0.0294-0.0318 at ff (the earlier 0.794 fF gave
*     0.0425 ps at tt, interpolated to 25 C). The span was not widened (2.7-5.5 GHz would need a
*     larger band step and fine range, not tried); the fine gain's spread at ss -40 C is mostly the
*     passives' (docs/failures/tuning-kdco-ss-cold.md), which this bank does not set.
*   - 49 devices; a trial that retimed each bit by its own master-slave pair (141 devices) split
*     a carry over two switching periods at tt (docs/failures/bank-retimed-bits.md).
*   - the coherent capture above with a static C2MOS latch a bit: 214 devices, 1.9 times the DCO
*     decks' time a point; with code gates: 126 devices (49 + 55 for the synchroniser, window and
*     load + 22 for the eleven code gates).
*
.subckt csw_bank vdd vss vs phi phib lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5
+ fine6 fine7 fine8 fine9 prop en upd
Ninp lpb lp vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ninn lpb lp vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
* divide phib by 2 for the low-power mode (TSPC)
Nd1 dx1 q4 vdd vdd pmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Nd2 dy1 phib dx1 vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Nd3 dy1 q4 vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nd4 dy2 phib vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nd5 dy2 dy1 dx2 vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Nd6 dx2 phib vss vss nmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Nd7 q4 dy2 vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Nd8 q4 phib dx3 vss nmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=9.18e-16 psej=8.8e-08
Nd9 dx3 dy2 vss vss nmos_lvt l=20n nfin=2 adej=9.18e-16 pdej=8.8e-08 asej=1.836e-15 psej=1.22e-07
* clock select: phi (lp=0) or phib/2 (lp=1)
Ntg1n ck lpb phi vss nmos_lvt l=20n nfin=4 adej=3.672e-15 pdej=1.76e-07 asej=3.672e-15 psej=1.76e-07
Ntg1p ck lp phi vdd pmos_lvt l=20n nfin=4 adej=3.672e-15 pdej=1.76e-07 asej=3.672e-15 psej=1.76e-07
Ntg2n ck lp q4 vss nmos_lvt l=20n nfin=4 adej=3.672e-15 pdej=1.76e-07 asej=3.672e-15 psej=1.76e-07
Ntg2p ck lpb q4 vdd pmos_lvt l=20n nfin=4 adej=3.672e-15 pdej=1.76e-07 asej=3.672e-15 psej=1.76e-07
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=4 adej=3.672e-15 pdej=1.76e-07 asej=3.672e-15 psej=1.76e-07
Nckn ckb ck vss vss nmos_lvt l=20n nfin=4 adej=3.672e-15 pdej=1.76e-07 asej=3.672e-15 psej=1.76e-07
* non-overlapping phases: p1 (charge from vs) and p2 (discharge to vss), each NOR reading the
* other side's buffered switch gate
Nn1a p1 ckb vss vss nmos_lvt l=20n nfin=6 adej=5.508e-15 pdej=2.3e-07 asej=5.508e-15 psej=2.3e-07
Nn1b p1 g2 vss vss nmos_lvt l=20n nfin=6 adej=5.508e-15 pdej=2.3e-07 asej=5.508e-15 psej=2.3e-07
Np1a o1 ckb vdd vdd pmos_lvt l=20n nfin=14 adej=6.426e-15 pdej=4.12e-07 asej=1.285e-14 psej=4.46e-07
Np1b p1 g2 o1 vdd pmos_lvt l=20n nfin=14 adej=1.285e-14 pdej=4.46e-07 asej=6.426e-15 psej=4.12e-07
Nn2a p2 ck vss vss nmos_lvt l=20n nfin=6 adej=5.508e-15 pdej=2.3e-07 asej=5.508e-15 psej=2.3e-07
Nn2b p2 g1 vss vss nmos_lvt l=20n nfin=6 adej=5.508e-15 pdej=2.3e-07 asej=5.508e-15 psej=2.3e-07
Np2a o2 ck vdd vdd pmos_lvt l=20n nfin=14 adej=6.426e-15 pdej=4.12e-07 asej=1.285e-14 psej=4.46e-07
Np2b p2 g1 o2 vdd pmos_lvt l=20n nfin=14 adej=1.285e-14 pdej=4.46e-07 asej=6.426e-15 psej=4.12e-07
* tapered gate drivers (two inverters each)
Nb1ap p1b p1 vdd vdd pmos_lvt l=20n nfin=16 adej=1.469e-14 pdej=5e-07 asej=1.469e-14 psej=5e-07
Nb1an p1b p1 vss vss nmos_lvt l=20n nfin=12 adej=1.102e-14 pdej=3.92e-07 asej=1.102e-14 psej=3.92e-07
Nb1bp g1 p1b vdd vdd pmos_lvt l=20n nfin=128 adej=1.175e-13 pdej=3.524e-06 asej=1.175e-13 psej=3.524e-06
Nb1bn g1 p1b vss vss nmos_lvt l=20n nfin=96 adej=8.813e-14 pdej=2.66e-06 asej=8.813e-14 psej=2.66e-06
Nb2ap p2b p2 vdd vdd pmos_lvt l=20n nfin=16 adej=1.469e-14 pdej=5e-07 asej=1.469e-14 psej=5e-07
Nb2an p2b p2 vss vss nmos_lvt l=20n nfin=12 adej=1.102e-14 pdej=3.92e-07 asej=1.102e-14 psej=3.92e-07
Nb2bp g2 p2b vdd vdd pmos_lvt l=20n nfin=128 adej=1.175e-13 pdej=3.524e-06 asej=1.175e-13 psej=3.524e-06
Nb2bn g2 p2b vss vss nmos_lvt l=20n nfin=96 adej=8.813e-14 pdej=2.66e-06 asej=8.813e-14 psej=2.66e-06
* ---- the capture: synchroniser of upd on cks = not phib, change window x, load ld in p2 ----
Ncs1p cka phib vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ncs1n cka phib vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ncs2p ckc cka vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ncs2n ckc cka vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ncs3p cks ckc vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Ncs3n cks ckc vss vss nmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Ns1a ta1 upd vdd vdd pmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Ns1b ty1 cks ta1 vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Ns1c ty1 upd vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns1d tz1 cks vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns1e tz1 ty1 tb1 vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Ns1f tb1 cks vss vss nmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Ns1g s1 tz1 vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns1h s1 cks tc1 vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Ns1i tc1 tz1 vss vss nmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Ns2a ta2 s1 vdd vdd pmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Ns2b ty2 cks ta2 vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Ns2c ty2 s1 vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns2d tz2 cks vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns2e tz2 ty2 tb2 vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Ns2f tb2 cks vss vss nmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Ns2g s2 tz2 vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns2h s2 cks tc2 vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Ns2i tc2 tz2 vss vss nmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Ns3a ta3 s2 vdd vdd pmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Ns3b ty3 cks ta3 vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Ns3c ty3 s2 vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns3d tz3 cks vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns3e tz3 ty3 tb3 vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Ns3f tb3 cks vss vss nmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Ns3g s3 tz3 vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns3h s3 cks tc3 vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=4.59e-16 psej=6.1e-08
Ns3i tc3 tz3 vss vss nmos_lvt l=20n nfin=1 adej=4.59e-16 pdej=6.1e-08 asej=9.18e-16 psej=9.5e-08
Ns2p s2b s2 vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns2n s2b s2 vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns3p s3b s3 vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns3n s3b s3 vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nxan x s3 s2 vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nxap x s3b s2 vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nxbn x s3b s2b vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nxbp x s3 s2b vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nxr1p xb x vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nxr1n xb x vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nxr2p xw xb vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Nxr2n xw xb vss vss nmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nenn enb en vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Nlan ldb p2 la vss nmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=9.18e-16 psej=8.8e-08
Nlbn la xw vss vss nmos_lvt l=20n nfin=2 adej=9.18e-16 pdej=8.8e-08 asej=1.836e-15 psej=1.22e-07
Nlcn ldb enb vss vss nmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Nlap lb enb vdd vdd pmos_lvt l=20n nfin=2 adej=9.18e-16 pdej=8.8e-08 asej=1.836e-15 psej=1.22e-07
Nlbp ldb p2 lb vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=9.18e-16 psej=8.8e-08
Nlcp ldb xw lb vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=9.18e-16 psej=8.8e-08
Nldp ld ldb vdd vdd pmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Nldn ld ldb vss vss nmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
* ---- the code gates: one transmission gate a bit, open while ld; the bit switch's gate holds the bit ----
Ntfine0n qfine0 ld fine0 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine0p qfine0 ldb fine0 vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine1n qfine1 ld fine1 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine1p qfine1 ldb fine1 vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine2n qfine2 ld fine2 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine2p qfine2 ldb fine2 vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine3n qfine3 ld fine3 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine3p qfine3 ldb fine3 vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine4n qfine4 ld fine4 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine4p qfine4 ldb fine4 vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine5n qfine5 ld fine5 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine5p qfine5 ldb fine5 vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine6n qfine6 ld fine6 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine6p qfine6 ldb fine6 vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntfine7n qfine7 ld fine7 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Ntfine7p qfine7 ldb fine7 vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Ntfine8n qfine8 ld fine8 vss nmos_rvt l=20n nfin=4 adej=3.672e-15 pdej=1.76e-07 asej=3.672e-15 psej=1.76e-07
Ntfine8p qfine8 ldb fine8 vdd pmos_rvt l=20n nfin=4 adej=3.672e-15 pdej=1.76e-07 asej=3.672e-15 psej=1.76e-07
Ntfine9n qfine9 ld fine9 vss nmos_rvt l=20n nfin=8 adej=7.344e-15 pdej=2.84e-07 asej=7.344e-15 psej=2.84e-07
Ntfine9p qfine9 ldb fine9 vdd pmos_rvt l=20n nfin=8 adej=7.344e-15 pdej=2.84e-07 asej=7.344e-15 psej=2.84e-07
Ntpropn qprop ld prop vss nmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ntpropp qprop ldb prop vdd pmos_rvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Ns1 vs g1 sw vss nmos_lvt l=20n nfin=2560 adej=2.35e-12 pdej=6.919e-05 asej=1.175e-12 psej=6.915e-05
Ns2 sw g2 vss vss nmos_lvt l=20n nfin=2048 adej=9.4e-13 pdej=5.533e-05 asej=1.88e-12 psej=5.536e-05
Cfix sw vss {2326.3f*cfac}
Cfine0 sw bfine0 {0.868f*cfac}
Nbfine0 bfine0 qfine0 vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Cfine1 sw bfine1 {1.603f*cfac}
Nbfine1 bfine1 qfine1 vss vss nmos_lvt l=20n nfin=2 adej=1.836e-15 pdej=1.22e-07 asej=1.836e-15 psej=1.22e-07
Cfine2 sw bfine2 {3.037f*cfac}
Nbfine2 bfine2 qfine2 vss vss nmos_lvt l=20n nfin=3 adej=2.754e-15 pdej=1.49e-07 asej=2.754e-15 psej=1.49e-07
Cfine3 sw bfine3 {5.914f*cfac}
Nbfine3 bfine3 qfine3 vss vss nmos_lvt l=20n nfin=6 adej=5.508e-15 pdej=2.3e-07 asej=5.508e-15 psej=2.3e-07
Cfine4 sw bfine4 {11.660f*cfac}
Nbfine4 bfine4 qfine4 vss vss nmos_lvt l=20n nfin=12 adej=1.102e-14 pdej=3.92e-07 asej=1.102e-14 psej=3.92e-07
Cfine5 sw bfine5 {23.150f*cfac}
Nbfine5 bfine5 qfine5 vss vss nmos_lvt l=20n nfin=24 adej=2.203e-14 pdej=7.16e-07 asej=2.203e-14 psej=7.16e-07
Cfine6 sw bfine6 {46.128f*cfac}
Nbfine6 bfine6 qfine6 vss vss nmos_lvt l=20n nfin=48 adej=4.406e-14 pdej=1.364e-06 asej=4.406e-14 psej=1.364e-06
Cfine7 sw bfine7 {92.083f*cfac}
Nbfine7 bfine7 qfine7 vss vss nmos_lvt l=20n nfin=96 adej=8.813e-14 pdej=2.66e-06 asej=8.813e-14 psej=2.66e-06
Cfine8 sw bfine8 {183.992f*cfac}
Nbfine8 bfine8 qfine8 vss vss nmos_lvt l=20n nfin=192 adej=1.763e-13 pdej=5.252e-06 asej=1.763e-13 psej=5.252e-06
Cfine9 sw bfine9 {367.810f*cfac}
Nbfine9 bfine9 qfine9 vss vss nmos_lvt l=20n nfin=384 adej=3.525e-13 pdej=1.044e-05 asej=3.525e-13 psej=1.044e-05
Cband0 sw bband0 {484.48f*cfac}
Nbband0 bband0 band0 vss vss nmos_lvt l=20n nfin=512 adej=4.7e-13 pdej=1.389e-05 asej=4.7e-13 psej=1.389e-05
Cband1 sw bband1 {968.79f*cfac}
Nbband1 bband1 band1 vss vss nmos_lvt l=20n nfin=1024 adej=9.4e-13 pdej=2.772e-05 asej=9.4e-13 psej=2.772e-05
Cband2 sw bband2 {1937.41f*cfac}
Nbband2 bband2 band2 vss vss nmos_lvt l=20n nfin=2048 adej=1.88e-12 pdej=5.536e-05 asej=1.88e-12 psej=5.536e-05
* prop unit: 0.740 fF gives a 0.5775 fF step (about 0.60 MHz at 4 GHz) through the off node's
* 0.208 fF (wire, drain and its junction); the loop design sets this one value (C = (s + sqrt(s^2
* + 4 s 0.208f)) / 2 for a step s): 0.875 of the earlier 0.66 fF step, which put the low-noise
* bandwidth with eq. (34) read as the one-sided S_phi over 6 MHz at every corner (model/loop.py
* design(): both readings 12.5 % or more inside 2-6 MHz at 0.875, estimates). The first unit,
* 0.523 fF (0.40 fF step, measured 0.384 MHz at tt), gave 1.6-1.8 MHz, below the specification's
* 2 MHz; 0.866 fF (0.73 fF step) measured 0.775 MHz at tt and 4.6-4.9 MHz, too near 6 MHz for ff;
* 0.794 fF (0.66 fF step, 0.680 MHz at tt) gave 6.15-6.27 MHz under the one-sided reading
* (docs/failures).
Cprop sw bprop {0.740f*cfac}
Nbprop bprop qprop vss vss nmos_lvt l=20n nfin=1 adej=9.18e-16 pdej=9.5e-08 asej=9.18e-16 psej=9.5e-08
Cw_lpb lpb vss {cwire}
Cw_dx1 dx1 vss {cwire}
Cw_dy1 dy1 vss {cwire}
Cw_dx2 dx2 vss {cwire}
Cw_dy2 dy2 vss {cwire}
Cw_dx3 dx3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p1b p1b vss {cwire}
Cw_p2b p2b vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_sw sw vss {cwire}
Cw_bfine0 bfine0 vss {cwire}
Cw_bfine1 bfine1 vss {cwire}
Cw_bfine2 bfine2 vss {cwire}
Cw_bfine3 bfine3 vss {cwire}
Cw_bfine4 bfine4 vss {cwire}
Cw_bfine5 bfine5 vss {cwire}
Cw_bfine6 bfine6 vss {cwire}
Cw_bfine7 bfine7 vss {cwire}
Cw_bfine8 bfine8 vss {cwire}
Cw_bfine9 bfine9 vss {cwire}
Cw_bband0 bband0 vss {cwire}
Cw_bband1 bband1 vss {cwire}
Cw_bband2 bband2 vss {cwire}
Cw_bprop bprop vss {cwire}
Cw_cks cks vss {cwire}
Cw_xw xw vss {cwire}
Cw_xb xb vss {cwire}
Cw_ckc ckc vss {cwire}
Cw_cka cka vss {cwire}
Cw_ta1 ta1 vss {cwire}
Cw_ty1 ty1 vss {cwire}
Cw_tz1 tz1 vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_tc1 tc1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_ta2 ta2 vss {cwire}
Cw_ty2 ty2 vss {cwire}
Cw_tz2 tz2 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_tc2 tc2 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_ta3 ta3 vss {cwire}
Cw_ty3 ty3 vss {cwire}
Cw_tz3 tz3 vss {cwire}
Cw_tb3 tb3 vss {cwire}
Cw_tc3 tc3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_s3b s3b vss {cwire}
Cw_x x vss {cwire}
Cw_enb enb vss {cwire}
Cw_la la vss {cwire}
Cw_lb lb vss {cwire}
Cw_ldb ldb vss {cwire}
Cw_ld ld vss {cwire}
Cw_qfine0 qfine0 vss {cwire}
Cw_qfine1 qfine1 vss {cwire}
Cw_qfine2 qfine2 vss {cwire}
Cw_qfine3 qfine3 vss {cwire}
Cw_qfine4 qfine4 vss {cwire}
Cw_qfine5 qfine5 vss {cwire}
Cw_qfine6 qfine6 vss {cwire}
Cw_qfine7 qfine7 vss {cwire}
Cw_qfine8 qfine8 vss {cwire}
Cw_qfine9 qfine9 vss {cwire}
Cw_qprop qprop vss {cwire}
.ends
