* freq_det: frequency detector and integrator of the switched-capacitor FLL.
*   R0 from vdd into the source of the PMOS (gate vgp) holds VR across R0, so the PMOS delivers
*   I_IN = VR/R0 into vctrl; the NMOS (gate vgn) passes current from vctrl down to vs, where
*   csw_bank draws I_F = Csw*vs*fout/2. If fout is low, vs rises, the NMOS passes less than I_IN,
*   and the difference charges C1: vctrl rises and the ring speeds up. In steady state vs = Vsw and
*   fout = 2*VR/(Vsw*R0*Csw).
*
* Ports
*   vdd, vss   supply and ground
*   en         1 = run; 0 holds vctrl near its operating point (the ring stops; see Hold)
*   lp         1 = low-power mode: R0 doubled (PMOS switch opens)
*   vgp, vgn   from bias_r
*   vs         switched-capacitor node to csw_bank (ripple capacitor CL here, split CLa/CLb)
*   vctrl      control voltage to ring5 (integrating capacitor C1 here)
*
* Topology: R0a + R0b - Nm2 (PMOS) - vctrl - Nm1 (NMOS) - vs, C1 on vctrl, CL on vs split
*   between vss (CLa) and vdd (CLb); a hold of vctrl for en = 0 and a precharge at power-up (Hold).
*
* Hold (first cut; its figures and sizes are being written): while en is low vctrl keeps its
*   charge and a replica of the ring's footer holds it through a transmission gate; at power-up
*   and while en is low a comparator and a pull-up bring vctrl to the replica's level.
*
* Sizes (16 times the earlier 65 uA detector: resistors / 16, devices and capacitors x 16, so
*   every node voltage, the loop's time constants and its bandwidth stay where they were and the
*   current is 1.02 mA in the low-noise mode, 0.61 mA in the low-power mode at tt 25 C, 4 GHz)
*   I_IN ~1 mA: the paper's switched-capacitor phase noise (Jang et al., Section III, eq. (34))
*     falls as 1/I at fixed VR and Vsw; a hand evaluation gives -83.1 dBc/Hz at 1 MHz for 1 mA
*     against -71.3 for the earlier 65 uA (4 GHz, 300 K), about 2.5 ps of estimated jitter against
*     the specification's 5 ps where 65 uA gave 8-14 ps (estimates, not simulated). 0.5 mA (8x)
*     was rejected for the low-noise mode: about what the low-power mode draws here (0.61 mA).
*   Nm2 pmos_slvt, Nm1 nmos_slvt nfin=3200 l=20n (16x 200): the replica's devices (bias_r), weak
*     inversion at 16x the current.
*   R0a, R0b 106.25 ohm each (ideal, rfac; 16x below 1.7 k), PMOS bypass nfin 640 on R0b when
*     lp=0 (same as the replica).
*   C1 16 pF (ideal, cfac; 16x 1.0 pF): the earlier 1.0 pF gave a measured FLL bandwidth of
*     48-78 MHz (the specification asks >= 30 MHz); 16x with 16x gm keeps it. 1.5 pF (24 pF now)
*     gave 50-58 MHz.
*   CL 16 pF in all (ideal, cfac; 16x 1.0 pF), four times the Csw at 4 GHz: the vs ripple is
*     ~25 mV; with twice that the loop's second pole (CL with Rs||Req) was low in the low-power
*     mode; with 4x Csw no overshoot above 1.4 % in any step response measured on the earlier
*     cells. Both plates' far ends (vss, vdd) are the same node for the switching ripple and
*     for the loop, so the split changes neither.
*   CL's split, CLb = 0.36 of CL to vdd (5.76 pF), CLa = 0.64 to vss (10.24 pF): bias_r's
*     current is (vdd - its two Vgs) / its resistors, so its Vsw, and vs with it, follows the
*     supply by a share s of it (operating points of bias_r at vdd and 1.01 vdd, low-noise mode:
*     s = 0.308 / 0.304 / 0.300 at tt -40 / 25 / 105 C, 0.297 / 0.292 / 0.289 at ss, 0.316 /
*     0.312 / 0.308 at ff; 0.325-0.343 in the low-power mode). A CL all on vss must be charged by
*     s * CL * dvdd/dt as the supply moves, and that charge comes out of the switched-capacitor
*     current that the loop reads as the frequency. With CLb/CL = s the plates move with vs and
*     CL needs no charge; 0.36, a little above s, also cancels part of the ring's own supply
*     sensitivity that the FLL passes at 50 MHz, which acts on the phase the same way. TIE p-p of
*     p0 with 5 mV of 50 MHz on the DCO's supply (the pushing bench's DCO deck, FLL closed, the
*     typical corner's 4 GHz codes, one ripple period after 10 ns; schematic, 2026-12-20):
*     52.8 ps with CL all on vss, 12.5 / 8.9 / 9.7 ps at CLb/CL 0.30 / 0.36 / 0.42 (tt 25 C);
*     at 0.36: 10.0 ps at ss 105 C, 8.6 at ff -40 C, 10.8 at ss -40 C (89.5 with CL on vss, 20.2
*     at 0.30).
*     Rejected: a supply-independent (beta-multiplier) bias took 1-4 ns to start and broke the
*     tuning rows; a matching 16 pF on bias_r's Vsw (so that its current carries the same
*     charge) would start in several ns (16 pF on about 90 ohm, from 0 V); CL referred to a node
*     that moves like vs (a copy of bias_r's Vsw) would start charged by the preset vs, not as it
*     runs.
*   CLb's initial condition ic = 0.13 V - vdd (read only by a transient with uic): ngspice's uic
*     start takes each capacitor's voltage from the node voltages at 0 V but those that .ic
*     gives, the supplies' too, so with no ic CLb starts with vs - 0 across it and the supply's
*     step at t = 0 lifted a preset vs of 0.133 V to 0.371 V (the ripple bench's preset deck at
*     ss); the FLL had not settled by 14 ns (4.236 GHz at 10-12 ns against 4.214 settled) where
*     CL all on vss was within 0.4 % by 6 ns. With ic, CLb starts charged as in regulation (vs
*     0.13 V, the middle of 0.10-0.17 V over corners in the low-noise mode): a preset vs starts
*     within 0.29 x (vs - 0.13 V) of where it was set, and a start with no .ic on vs at about
*     0.36 x 0.13 V (docs/failures/cl-supply-plate-uic-start.md). An operating point ignores it.
*   pull-down nmos_lvt nfin 16 and its inverter nfin 2: static (en = 0 empties C1 and holds
*     vctrl at vss). 16 fins are four times the earlier cell's nfin 4 for sixteen times its
*     1 pF, so C1 empties in about four times as long as it did there (sixteen times with
*     nfin 4 kept); reasoned from the ratio, the discharge time not simulated apart.
*
* Junctions: every device carries its source/drain junction geometry by the project's rule (a
*   diffusion nfin x 27 nm wide, 34 nm long at an unshared end, 17 nm on a node shared with a
*   neighbour of the same type: area nfin*27n*L, perimeter nfin*27n + 2L). Shared here: sp (Nm2's
*   source with Nlp0's drain) and vctrl between Nm1 and Npd. At tt 25 C (operating point, ngspice
*   show cjst/cjdt) they add 80 fF on vctrl (Nm2 40.6, Nm1 39.6; 0.5 % of C1), 43 fF on vs (Nm1's
*   source; 0.3 % of CL), 51 fF on sp and 8.5 fF on m0; 0.26 fF or less on each small device.
*
* Design history
*   - earlier cells, C1 1.5 pF / CL 2 pF: step responses (fine +32 LSB) tt 5 GHz hp 57.5 MHz;
*     1.0/1.0 pF: 58-82 MHz.
*   - rescaled by 16 for noise (CL all on vss). The fll bench (benches/fll.py: a 64-LSB code
*     step, the -3 dB bandwidth of the fitted response) read 207/119 MHz (low-noise/low-power) at
*     tt 4 GHz, 113/72 MHz at ss, 239/149 MHz at ff; the least over 3.0 and 5.0 GHz and both modes
*     48 MHz (ss, 5 GHz, low-power), 98 MHz at tt, 137 MHz at ff. The bandwidth is higher than the
*     earlier cells' 48-78 MHz measured by a four-period-averaged step: the bench's fit differs,
*     and it moves by up to +-25 % with the step's timing in the Csw switching cycle
*     (docs/failures/fll-step-phase.md).
*   - CL all on vss: the ripple bench (5 mV of 50 MHz, loop closed) read 60.9 / 63.4 / 55.8 ps
*     at tt / ss / ff against the 30 ps row; with the supply ripple on bias_r and freq_det alone
*     (DCO with the FLL closed, tt) 48.8 ps of the DCO's 59.9 ps, on ring4 (the ring of then) alone 9.4 ps, with an
*     ideal current sink in place of the bias 12.2 ps: the bias following the supply, as above
*     (docs/failures/ripple-dj-supply-pushing.md).
*   - CL split 0.30 to vdd through 5 ohm (earlier trial, not kept): 16.7 / 14.8 / 16.2 ps at
*     tt / ss / ff, 60.2 ps at ss -40 C in the ripple bench.
*   - this cell: CL split 0.36 / 0.64 (CLb with its initial condition) and junction geometry.
*     Ripple bench (signoff sim, 2026-12-20, schematic): dj_pp_ps 9.85 / 8.26 / 9.82 at tt / ss /
*     ff (tone 7.42 / 6.89 / 7.32 ps), no cycle slip; at ss -40 C 72.9 ps, of which the tone is
*     10.6 ps and the rest a drift from a preset code 0.2 % off that the cells of before give too
*     (docs/failures/ripple-dj-supply-pushing.md). Without CLb's initial condition: 19.7 ps at tt,
*     378 ps at ss (docs/failures/cl-supply-plate-uic-start.md).
*     fll bench on this cell at tt (signoff sim, 2026-12-20): 203.0 / 146.1 MHz (low-noise /
*     low-power) at 4 GHz, 235.6 / 148.9 at 3 GHz, 163.0 / 102.9 at 5 GHz; the row's figure
*     102.9 MHz against at least 30. Not run on this cell at ss and ff. Pushing bench at tt:
*     0.130 %/% (0.133 before). Tuning bench at tt, ss and ff (both temperatures each): every
*     row met, within 0.05 % of the figures before (range_low 2.871 GHz at ff 105 C, range_high
*     5.174 GHz at ss -40 C, kdco_spread 18.64 % at ss -40 C).
*   - 6 devices.
*
.subckt freq_det vdd vss en lp vgp vgn vs vctrl
Ninp enb en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ninn enb en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
R0a vdd m0 {106.25*rfac}
R0b m0 sp {106.25*rfac}
Nlp0 sp lp m0 vdd pmos_lvt l=20n nfin=640 asej=5.875e-13 adej=2.938e-13 psej=1.735e-05 pdej=1.731e-05
Nm2 vctrl vgp sp vdd pmos_slvt l=20n nfin=3200 asej=1.469e-12 adej=2.938e-12 psej=8.643e-05 pdej=8.647e-05
Nm1 vctrl vgn vs vss nmos_slvt l=20n nfin=3200 asej=2.938e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.643e-05
* hold of vctrl while en is low: a replica of the ring's footer (nmos_rvt at 2.5 uA a fin) through
* a transmission gate; its feed switched on by en low
Nrsw rf en vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rrep rf vhold {2.09k*rfac}
Nrep vhold vhold vss vss nmos_rvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Ntgn vctrl enb vhold vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Ntgp vctrl en vhold vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
* power-on pulse: por rises through Rpor into Cpor; pc = NAND(por, en) is high at power-up and
* while en is low
Rpor vdd por {70k*rfac}
Cpor por vss {100f*cfac}
Npcp1 pc por vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npcp2 pc en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npcn1 pc por x1 vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Npcn2 x1 en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Npcbp pcb pc vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npcbn pcb pc vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* precharge of vctrl: a comparator (Ncmp, a footer replica at 2 uA a fin, loaded by Rcmp while pc is
* high) and a pull-up Npc, on while pc is high and vctrl is below the comparator's trip
Nrcmp rc pcb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Rcmp rc cmp {21.9k*rfac}
Ncmp cmp vctrl vss vss nmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Npgp1 pcg cmp vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Npgp2 pcg pc vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Npgn1 pcg cmp x2 vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=2.3e-07
Npgn2 x2 pc vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.96e-07
Npc vctrl pcg vdd vdd pmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
C1 vctrl vss {16p*cfac}
CLa vs vss {10.24p*cfac}
CLb vs vdd {5.76p*cfac} ic={0.13-vdd}
Cw_enb enb vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_sp sp vss {cwire}
Cw_rf rf vss {cwire}
Cw_vhold vhold vss {cwire}
Cw_por por vss {cwire}
Cw_pc pc vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_pcb pcb vss {cwire}
Cw_rc rc vss {cwire}
Cw_cmp cmp vss {cwire}
Cw_pcg pcg vss {cwire}
Cw_x2 x2 vss {cwire}
.ends
