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
*   prop              proportional-path unit, 0.66 fF step (about 0.0175 % of f, 0.70 MHz at 4 GHz)
*   Direction: bit = 1 connects its capacitor: more Csw, LOWER frequency, for band, fine and prop.
*
* Topology
*   clock select: TG mux ck = phi (lp=0) or q4 = phib/2 (lp=1, 9-device TSPC); ckb = not ck;
*   non-overlap with tapered drivers: p1 = NOR(ckb, g2), g1 = buffer(p1) -> gate of Ns1;
*   p2 = NOR(ck, g1), g2 = buffer(p2) -> gate of Ns2. Each NOR reads the other side's switch
*   GATE (after its buffer), so a switch turns on only after the other's gate is low: the dead
*   time is one NOR and two inverter delays, and no buffer skew can make the phases overlap.
*   Ns1 vs -> sw (gate g1), Ns2 sw -> vss (gate g2), Cfix sw -> vss;
*   each bit: capacitor sw -> b_x and switch b_x -> vss (gate = bit). An off bit leaves b_x
*   floating: its capacitor in series with the node's wire and junction load remains, so each
*   capacitor is sized C = (s + sqrt(s^2 + 4 s Cp)) / 2 for a step s with Cp = 0.15 fF + 0.011
*   fF/fin (the off switch's drain, 1.13 fF for nfin 100 measured at tt from 0 to 0.13 V).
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
*   capacitors (ideal, cfac), from the step formula above for steps of 0.70 fF * 2^k (fine) and
*     472 fF * 2^k (band): fine 0.835 1.555 2.972 5.808 11.475 22.807 45.468 90.790 181.434
*     362.722 fF, band 477.71 955.28 1910.41 fF, prop 0.794 fF (0.66 fF step),
*     Cfix 2446 fF (sets 4.0 GHz at band 2 fine 598 at tt 25 C; 2336 fF, the earlier 146 fF x 16,
*     put fine 600 at 4.113 GHz).
*   band step 472 fF (16x 29.5 fF) and fine range 1023 x 0.70 = 716 fF: the band step must span
*     3-5 GHz across rfac*cfac from 0.855 to 1.155 while the fine range exceeds it by >= 3 % of
*     the capacitance at 3 GHz (16x the earlier plan's 43 fF range would be 688 fF; the 0.70 fF
*     LSB adds 28 fF of overlap). The earlier 19-20 fF step with a 25.5 fF fine range gave 1.8 %.
*   fine LSB 0.70 fF, 10 bits: 0.0175 % of f per LSB, a quarter of the earlier 0.07 %, for a
*     finer integral path; the 8-bit code at 16x would be 2.69 fF (2.8 MHz) per LSB.
*   ck buffers and TG nfin 4: they drive the two NOR inputs as before. lp divider nfin 1-2: it
*     runs at fout/4 into a small load.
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
*   - 49 devices.
*
.subckt csw_bank vdd vss vs phi phib lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5
+ fine6 fine7 fine8 fine9 prop
Ninp lpb lp vdd vdd pmos_lvt l=20n nfin=1
Ninn lpb lp vss vss nmos_lvt l=20n nfin=1
* divide phib by 2 for the low-power mode (TSPC)
Nd1 dx1 q4 vdd vdd pmos_lvt l=20n nfin=1
Nd2 dy1 phib dx1 vdd pmos_lvt l=20n nfin=1
Nd3 dy1 q4 vss vss nmos_lvt l=20n nfin=1
Nd4 dy2 phib vdd vdd pmos_lvt l=20n nfin=1
Nd5 dy2 dy1 dx2 vss nmos_lvt l=20n nfin=1
Nd6 dx2 phib vss vss nmos_lvt l=20n nfin=1
Nd7 q4 dy2 vdd vdd pmos_lvt l=20n nfin=2
Nd8 q4 phib dx3 vss nmos_lvt l=20n nfin=2
Nd9 dx3 dy2 vss vss nmos_lvt l=20n nfin=2
* clock select: phi (lp=0) or phib/2 (lp=1)
Ntg1n ck lpb phi vss nmos_lvt l=20n nfin=4
Ntg1p ck lp phi vdd pmos_lvt l=20n nfin=4
Ntg2n ck lp q4 vss nmos_lvt l=20n nfin=4
Ntg2p ck lpb q4 vdd pmos_lvt l=20n nfin=4
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=4
Nckn ckb ck vss vss nmos_lvt l=20n nfin=4
* non-overlapping phases: p1 (charge from vs) and p2 (discharge to vss), each NOR reading the
* other side's buffered switch gate
Nn1a p1 ckb vss vss nmos_lvt l=20n nfin=6
Nn1b p1 g2 vss vss nmos_lvt l=20n nfin=6
Np1a o1 ckb vdd vdd pmos_lvt l=20n nfin=14
Np1b p1 g2 o1 vdd pmos_lvt l=20n nfin=14
Nn2a p2 ck vss vss nmos_lvt l=20n nfin=6
Nn2b p2 g1 vss vss nmos_lvt l=20n nfin=6
Np2a o2 ck vdd vdd pmos_lvt l=20n nfin=14
Np2b p2 g1 o2 vdd pmos_lvt l=20n nfin=14
* tapered gate drivers (two inverters each)
Nb1ap p1b p1 vdd vdd pmos_lvt l=20n nfin=16
Nb1an p1b p1 vss vss nmos_lvt l=20n nfin=12
Nb1bp g1 p1b vdd vdd pmos_lvt l=20n nfin=128
Nb1bn g1 p1b vss vss nmos_lvt l=20n nfin=96
Nb2ap p2b p2 vdd vdd pmos_lvt l=20n nfin=16
Nb2an p2b p2 vss vss nmos_lvt l=20n nfin=12
Nb2bp g2 p2b vdd vdd pmos_lvt l=20n nfin=128
Nb2bn g2 p2b vss vss nmos_lvt l=20n nfin=96
Ns1 vs g1 sw vss nmos_lvt l=20n nfin=2560
Ns2 sw g2 vss vss nmos_lvt l=20n nfin=2048
Cfix sw vss {2446f*cfac}
Cfine0 sw bfine0 {0.835f*cfac}
Nbfine0 bfine0 fine0 vss vss nmos_lvt l=20n nfin=1
Cfine1 sw bfine1 {1.555f*cfac}
Nbfine1 bfine1 fine1 vss vss nmos_lvt l=20n nfin=2
Cfine2 sw bfine2 {2.972f*cfac}
Nbfine2 bfine2 fine2 vss vss nmos_lvt l=20n nfin=3
Cfine3 sw bfine3 {5.808f*cfac}
Nbfine3 bfine3 fine3 vss vss nmos_lvt l=20n nfin=6
Cfine4 sw bfine4 {11.475f*cfac}
Nbfine4 bfine4 fine4 vss vss nmos_lvt l=20n nfin=12
Cfine5 sw bfine5 {22.807f*cfac}
Nbfine5 bfine5 fine5 vss vss nmos_lvt l=20n nfin=24
Cfine6 sw bfine6 {45.468f*cfac}
Nbfine6 bfine6 fine6 vss vss nmos_lvt l=20n nfin=48
Cfine7 sw bfine7 {90.790f*cfac}
Nbfine7 bfine7 fine7 vss vss nmos_lvt l=20n nfin=96
Cfine8 sw bfine8 {181.434f*cfac}
Nbfine8 bfine8 fine8 vss vss nmos_lvt l=20n nfin=192
Cfine9 sw bfine9 {362.722f*cfac}
Nbfine9 bfine9 fine9 vss vss nmos_lvt l=20n nfin=384
Cband0 sw bband0 {477.71f*cfac}
Nbband0 bband0 band0 vss vss nmos_lvt l=20n nfin=512
Cband1 sw bband1 {955.28f*cfac}
Nbband1 bband1 band1 vss vss nmos_lvt l=20n nfin=1024
Cband2 sw bband2 {1910.41f*cfac}
Nbband2 bband2 band2 vss vss nmos_lvt l=20n nfin=2048
* prop unit: 0.794 fF gives a 0.66 fF step (0.70 MHz at 4 GHz) through the off node's 0.161 fF;
* the loop design sets this one value (C = (s + sqrt(s^2 + 4 s 0.161f)) / 2 for a step s). The
* noise budget's loop model (model/loop.py design()) puts the bang-bang bandwidth at 3.4-4.2 MHz
* at tt with a 0.70 MHz unit and tracking by prop alone, and keeps the colder ff corner (about
* 1.3 times the bandwidth) under 6 MHz. The first unit, 0.523 fF (0.40 fF step, measured
* 0.384 MHz at tt), gave 1.6-1.8 MHz, below the specification's 2 MHz; 0.866 fF (0.73 fF step)
* measured 0.775 MHz at tt and 4.6-4.9 MHz, too near 6 MHz for ff (docs/failures).
Cprop sw bprop {0.794f*cfac}
Nbprop bprop prop vss vss nmos_lvt l=20n nfin=1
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
.ends
