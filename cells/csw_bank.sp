* csw_bank: the switched-capacitor DAC Csw of the frequency-locked loop.
*   Csw is charged from vs (phase p1) and emptied to vss (phase p2) once per period of phi
*   (fout/2), so it draws I_F = Csw * vs * fout / 2 from vs. In the low-power mode (lp=1) it is
*   switched once per two periods of phi (phib divided by 2 inside), which halves I_F exactly as a
*   capacitor of Csw/2 would, while the bias doubles R0 and Rsw: the frequency stays the same.
*   This replaces a halved capacitor array: splitting every bit in two would need 12 more switches
*   and sub-fF half LSBs that the 0.15 fF wire load on each bit node would swamp.
*
* Ports
*   vdd, vss          supply and ground
*   vs                the detector's switched-capacitor node (its ripple capacitor is in freq_det)
*   phi, phib         fout/2 and its complement from tspc_div2
*   lp                1 = low-power mode (switching rate halved)
*   band0..band2      Csw MSBs, binary, band step 29.5 fF (band 0 fastest .. band 7 slowest)
*   fine0..fine7      Csw LSBs, binary, LSB 0.168 fF (about 0.07 % of f, 2.8 MHz at 4 GHz)
*   prop              proportional-path unit, 0.25 fF (about 0.1 % of f at 4 GHz)
*   Direction: bit = 1 connects its capacitor: more Csw, LOWER frequency, for band, fine and prop.
*
* Topology
*   clock select: TG mux ck = phi (lp=0) or q4 = phib/2 (lp=1, 9-device TSPC); ckb = not ck;
*   non-overlap: p1 = NOR(ckb, p2), p2 = NOR(ck, p1) (one NOR delay of dead time);
*   Ns1 vs -> sw (gate p1), Ns2 sw -> vss (gate p2), Cfix sw -> vss;
*   each bit: capacitor sw -> b_x and switch b_x -> vss (gate = bit). An off bit leaves b_x
*   floating: its capacitor in series with the node's wire and junction load remains, so each
*   capacitor is sized C = (s + sqrt(s^2 + 4 s Cp)) / 2 for a step s with Cp = 0.15 fF + 0.05 fF/fin.
*
* Sizes
*   Ns1 nmos_lvt nfin=160, Ns2 nfin=128: below 60 ohm, so the node settles to < 0.1 % in a phase at
*     5 GHz; nfin 40/24 left a 50 ps time constant and made the low-noise mode 4.5 % slower than
*     the low-power mode (incomplete charge at 250 ps phases).
*   bit switches nmos_lvt, about one fin per fF: band 32/64/128, fine7..3 24/12/6/3/2, fine2..0 and
*     prop 1 (each bit's own time constant below 5 ps).
*   capacitors (ideal, cfac): fine 0.286 0.477 0.833 1.559 2.960 5.794 11.456 22.778 fF,
*     band 31.157 62.179 124.222 fF, prop 0.381 fF, Cfix 146 fF (sets 4.0 GHz at band 2 fine 157 at
*     tt; 126-140 fF put 4 GHz at the edge of a band's fine range).
*   band step 29.5 fF and fine range 43 fF: the band step must span 3-5 GHz across rfac*cfac from
*     0.855 to 1.155 while the fine range exceeds it by >= 3 % of the capacitance at 3 GHz; a 19-20 fF
*     step with a 25.5 fF fine range gave only 1.8 %.
*   NOR gates nmos 6 / pmos 14 (stacked), ck buffers and TG nfin 4: drive the 160/128-fin gates in
*     about 10 ps. lp divider nfin 1-2: it runs at fout/4 into a small load.
*
* Design history (closed-loop bench, low-noise mode unless noted)
*   - small switches: lp/hp frequency 3.781/3.962 GHz (tt band 3 fine 128) -> big switches:
*     3.641/3.631 GHz; final cells: 3.986/4.017 GHz at tt band 2 fine 157 (-0.8 %), 2.771/2.829 GHz
*     at ff 105 C band 7 fine 255 (-2.0 %).
*   - Kdco at 4 GHz per fine LSB: 2.84 MHz at tt 25 C; 2.34-3.35 MHz over corners (-17.8/+18.1 %).
*   - prop step at 4 GHz, tt: 4.40 MHz (0.11 %) low-noise mode, 4.46 MHz low-power mode.
*   - band overlap 3.35-7.5 %, f_low 2.00-2.83 GHz, f_high 5.36-7.41 GHz, tt/ss/ff at -40 and 105 C.
*   - 39 devices.
*
.subckt csw_bank vdd vss vs phi phib lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop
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
* non-overlapping phases: p1 (charge from vs) and p2 (discharge to vss)
Nn1a p1 ckb vss vss nmos_lvt l=20n nfin=6
Nn1b p1 p2 vss vss nmos_lvt l=20n nfin=6
Np1a o1 ckb vdd vdd pmos_lvt l=20n nfin=14
Np1b p1 p2 o1 vdd pmos_lvt l=20n nfin=14
Nn2a p2 ck vss vss nmos_lvt l=20n nfin=6
Nn2b p2 p1 vss vss nmos_lvt l=20n nfin=6
Np2a o2 ck vdd vdd pmos_lvt l=20n nfin=14
Np2b p2 p1 o2 vdd pmos_lvt l=20n nfin=14
Ns1 vs p1 sw vss nmos_lvt l=20n nfin=160
Ns2 sw p2 vss vss nmos_lvt l=20n nfin=128
Cfix sw vss {146f*cfac}
Cfine0 sw bfine0 {0.286f*cfac}
Nbfine0 bfine0 fine0 vss vss nmos_lvt l=20n nfin=1
Cfine1 sw bfine1 {0.477f*cfac}
Nbfine1 bfine1 fine1 vss vss nmos_lvt l=20n nfin=1
Cfine2 sw bfine2 {0.833f*cfac}
Nbfine2 bfine2 fine2 vss vss nmos_lvt l=20n nfin=1
Cfine3 sw bfine3 {1.559f*cfac}
Nbfine3 bfine3 fine3 vss vss nmos_lvt l=20n nfin=2
Cfine4 sw bfine4 {2.960f*cfac}
Nbfine4 bfine4 fine4 vss vss nmos_lvt l=20n nfin=3
Cfine5 sw bfine5 {5.794f*cfac}
Nbfine5 bfine5 fine5 vss vss nmos_lvt l=20n nfin=6
Cfine6 sw bfine6 {11.456f*cfac}
Nbfine6 bfine6 fine6 vss vss nmos_lvt l=20n nfin=12
Cfine7 sw bfine7 {22.778f*cfac}
Nbfine7 bfine7 fine7 vss vss nmos_lvt l=20n nfin=24
Cband0 sw bband0 {31.157f*cfac}
Nbband0 bband0 band0 vss vss nmos_lvt l=20n nfin=32
Cband1 sw bband1 {62.179f*cfac}
Nbband1 bband1 band1 vss vss nmos_lvt l=20n nfin=64
Cband2 sw bband2 {124.222f*cfac}
Nbband2 bband2 band2 vss vss nmos_lvt l=20n nfin=128
Cprop sw bprop {0.381f*cfac}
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
Cw_bband0 bband0 vss {cwire}
Cw_bband1 bband1 vss {cwire}
Cw_bband2 bband2 vss {cwire}
Cw_bprop bprop vss {cwire}
.ends
