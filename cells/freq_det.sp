* freq_det: frequency detector and integrator of the switched-capacitor FLL.
*   R0 from vdd into the source of the PMOS (gate vgp) holds VR across R0, so the PMOS delivers
*   I_IN = VR/R0 into vctrl; the NMOS (gate vgn) passes current from vctrl down to vs, where
*   csw_bank draws I_F = Csw*vs*fout/2. If fout is low, vs rises, the NMOS passes less than I_IN,
*   and the difference charges C1: vctrl rises and the ring speeds up. In steady state vs = Vsw and
*   fout = 2*VR/(Vsw*R0*Csw).
*
* Ports
*   vdd, vss   supply and ground
*   en         1 = run; 0 = off (bias_r and the ring stop): vctrl is held near its operating
*              point (Hold, below), not pulled to vss
*   lp         1 = low-power mode: R0 doubled (PMOS switch opens)
*   vgp, vgn   from bias_r
*   vs         switched-capacitor node to csw_bank (ripple capacitor CL here, split CLa/CLb)
*   vctrl      control voltage to ring5 (integrating capacitor C1 here)
*
* Topology: R0a + R0b - Nm2 (PMOS) - vctrl - Nm1 (NMOS) - vs, C1 on vctrl, CL on vs split
*   between vss (CLa) and vdd (CLb). Around vctrl, for en = 0 and power-up only (Hold, below):
*   a replica of the ring's footer (Nrep, fed by Rrep through Nrsw) on vctrl through a
*   transmission gate (Ntgn/Ntgp) while en is low; pe, high while en is low and about 1.4 ns
*   after it rises (enb through Nenf and Rend/Cend), loads two comparators on vctrl (Ncmp, Ncmp2:
*   replicas of the footer at two currents) that switch a pull-up (Npc) below the lower trip and a
*   pull-down (Npd2) above the upper one, a window around the replica's level; pa, high for about
*   5 ns after power-up (Rpor/Cpor), switches a third (Ncmpu) that turns the pull-up on below a
*   trip under every code's vctrl. A fourth, the rail comparator (Nhc on Rh1, Rh2 switched in by
*   Nhsw while it is off: a hysteresis), acts en high or low: it turns the same pull-down on when
*   vctrl rises above a trip over every code's vctrl (the ring started near the rail) and off
*   again once vctrl has fallen to about the corner's 4 GHz vctrl.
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
*
* Hold and precharge (en = 0 and power-up). Figures: scratch runs of the startup bench of commit
*   5e0c0c3 on these cells and scratch decks on its circuit (schematic, 2026-12-21; the table is in
*   the design history below, every trial in docs/failures/fll-fast-start.md)
*   Why: the earlier pull-down (nmos_lvt nfin 16, gate enb) emptied C1 while en was low (0.366 to
*     0.004 V over 32 ns at tt). After en rose the detector's NMOS stayed on while the bank was
*     idle, so vs followed vctrl and the reference current charged C1 and CL together, 44 mV/ns
*     at tt and 32 at ss -40 C: the ADC clock was within 5 % of settled 9.4 ns after power-up at
*     tt and 14.9 ns at ss -40 C, after a 7 to 9 % overshoot. With vctrl alone held at its
*     operating point by an ideal source the clock was within 5 % in 1.62 ns at tt and 1.32 ns at
*     ss -40 C; held 20 mV off, in 1.8 to 3.2 ns. Near 4 GHz ring5 moves about 60 GHz/V, so 5 % of
*     the clock is about 3 mV of vctrl: a start is as quick as vctrl is near its own point.
*   vctrl at en = 0: nothing pulls it to vss. bias_r pulls vgp to vdd and vgn to vss, so Nm2 and
*     Nm1 are off, and the ring's footers are gates only: C1 keeps the charge of the code that ran,
*     which no replica knows (vctrl spans 0.30 to 0.42 V over code and corner). The replica holds
*     it over long lows against the detector's leakage (Nm2, 3200 fins of slvt with its gate at
*     vdd, about 26 nA a fin at ff 105 C, DC at Vgs 0). Over the bench's en lows of 2 to 32 ns
*     vctrl moved by -13 to +39 mV (+39 at ff 105 C, where the replica sits 21 mV high and the
*     leakage adds the rest); the starts after them took 0.27 to 2.83 ns (table below).
*   vs at en = 0: Nm1 is off, so vs keeps its charge (CL) too: from a running DCO, at the en rise
*     it lay within +4 to -69 mV of its value 0.05 ns before the en fall (the bank's ripple is
*     about 25 mV; the largest falls at ff 105 C and ff -40 C, the smallest, 3 mV, at tt 25 C).
*     After a power-up with en low nothing charges vs (0.04 to
*     0.07 V), and at the en rise Nm1 charges CL from C1: without the en delay (below) vctrl fell
*     by 39 mV (ss -40 C) and 85 mV (ff 105 C). vs is not held: bias_r, which sets vs = Vsw
*     (0.099 to 0.174 V over corners), is off, and a fixed level would be 30 to 40 mV off at
*     ss -40 and ff 105 C and draw current through every en low; the precharge kept on after the
*     en rise covers that start instead, and from a running DCO vs is found where it was.
*   Nrep nmos_rvt nfin 64 (the ring's footer type), a diode fed by Rrep 2.09 kohm (rfac) through
*     Nrsw (pmos_lvt nfin 32, gate en): about 2.5 uA a fin (160 uA at tt), the density at which
*     one nmos_rvt diode's Vgs lies within -8 to +3 mV of ring5's 4 GHz vctrl (its header's table)
*     at tt 25, ss -40, ss 105, ff -40 and ff 105 C with an ideal current (DC sweep of 0.25 to
*     16 uA a fin). From the resistor the current follows vdd - Vgs and rfac (0.81 times at ss,
*     1.23 at ff), and the replica sits at (DC operating point, en low; the bench's settled vctrl
*     in brackets): tt 25 C 0.3614 V (0.3667), tt -40 C 0.3741 (0.3837), tt 105 C 0.3517 (0.3408),
*     ss -40 C 0.3805 (0.3975), ss 105 C 0.3586 (0.3634), ff -40 C 0.3689 (0.3727), ff 105 C
*     0.3465 (0.3251): -17 to +21 mV. It pulls vctrl up by its feed only (160 uA, 10 mV/ns on
*     C1) and down by a diode's current, which grows fast above its level: a hold, not a
*     precharge. 64 fins so that the leakage moves its level little; Nrsw of nfin 4 limited the
*     feed and put the replica 26 mV low at tt (0.341 V).
*   Ntgn nmos_lvt / Ntgp pmos_lvt nfin 16 (gates enb / en): the transmission gate, on for en = 0.
*   Nenf pmos_lvt nfin 16, Rend 20 kohm, Cend 100 fF (rfac, cfac), inverters nfin 2: enbd rises
*     with enb at once (Nenf; of nfin 2 it reached only 0.23 V in the bench's 0.6 ns of en low at
*     power-up) and falls through Rend, so pe is high while en is low and for about 1.4 ns after
*     it rises, while bias_r restarts (about 0.1 ns) and Nm1 charges vs from vctrl. With pe ending
*     at the en rise, the start from the bias off (en rising 20 ns after the supply) took 4.693 ns
*     at ss -40 C; with it ending about 0.7 ns later (Rend 10 kohm), 3.509 ns; with this cell
*     3.557 ns (table below). On enb, not on en: the logic's en line carries no
*     RC. Under uic (every other bench's start, en high from t = 0) enbd starts at 0 V: pe is low.
*   Rpor 70 kohm, Cpor 100 fF (rfac, cfac), inverter nfin 2: pa is high about 5 ns after the supply
*     comes up, for a power-up with en high from the start (en rising with the supply).
*   Ncmp nmos_rvt nfin 8 (gate vctrl), Rcmp 21.9 kohm (rfac) from Nrcmp (pmos_lvt nfin 2, gate
*     end): the window's lower trip, where Ncmp sinks 0.35 V / 21.9 kohm = 16 uA, 2 uA a fin,
*     about 12 mV below the replica's density (0.354 against 0.366 V at tt in the DC sweep), so
*     that the pull-up's overshoot lands near the replica's level: the precharge ended at 0.366 to
*     0.368 V at tt (0.3667 settled), 0.403 at ss -40 C (0.3975), 0.322 at ff 105 C (0.3251). 8 fins
*     and 21.9 kohm, not 2 and 87.5, so that cmp moves in about 20 ps: with those and a NAND of
*     nfin 2 on Npc's gate the loop took about 95 ps and vctrl overshot to 0.388 V at tt (the first
*     periods at 5.4 GHz, 3.639 ns to within 5 %).
*   Ncmp2 nmos_rvt nfin 8, Rcmp2 9.7 kohm (rfac) from Nrcmp2 (pmos_lvt nfin 4): the upper trip, at
*     36 uA, 4.5 uA a fin, about 30 to 40 mV above the lower one.
*   Ncmpu nmos_rvt nfin 64, Rcmpu 21.9 kohm (rfac) from vdd, Nswu nmos_lvt nfin 4 (gate pa) in its
*     source: the power-up trip, 0.25 uA a fin (0.28 V at tt, 0.228 at ff 105 C, 0.321 at ss -40 C
*     in the DC sweep), below every vctrl that the tuning bench's band ends need at each corner
*     (the least 0.3007 V, ff 105 C band 7 fine 1023), so that a bench started by .ic under uic,
*     whose por starts at 0 V, is not moved: only a vctrl far below any code's (a real power-up)
*     is pulled up. Switched by pa's sharp edge: a PMOS load switch on por itself (tried) drew its
*     16 uA until por had risen, 7 to 9 ns, and the fll bench read freq_det's current 5.4 uA high
*     over its 6.5-10 ns window at tt.
*   Npgp/Npgn pcg = not ((pe and cmp) or (pa and cmpu)), PMOS nfin 12 (two in series), NMOS nfin 6:
*     drives Npc's 256 fins; with PMOS of nfin 6 it rose too slowly and vctrl overshot to 0.374 V
*     at tt (2.501 ns). Npdp/Npdn pdg = not (cmp2 or end), nfin 6.
*   Npc pmos_rvt nfin 256 (gate pcg): the pull-up, about 25 uA a fin at tt (DC, Vds 0.33 V), so
*     vctrl reaches the trip about 1.3 ns after power-up at tt with the detector's 1 mA (Nm1
*     charges CL as well). rvt, not lvt: 0.67 nA a fin off at ff 105 C against 4.2. A stack of two
*     pmos_lvt nfin 128 reached 0.236 V only at 2 ns (5.511 ns to within 5 % at tt).
*   Npd2 nmos_rvt nfin 128 (gate pdg): the pull-down, while pe is high and vctrl is above the
*     upper trip (it clips vctrl from above in an en low: the latched ring's 0.69 V), and while
*     the rail comparator is on, en high or low.
*   Rail comparator (the latched start with en high: the ring at about 7 GHz from vctrl 0.69 V,
*     which the detector alone brought down in 6.2 to 6.4 ns at tt and not within 12 ns at ss;
*     figures from the DC and transient scratch decks named in the design history):
*     Nhc nmos_rvt nfin 2 (gate vctrl, the footers' type, so that its trip follows the vctrl that
*     each corner needs) loaded by Rh1 50 kohm (rfac) and Rh2 23.5 kohm (rfac) through Nhsw
*     (pmos_lvt nfin 2, gate pdg): with the pull-down off the load is 16 kohm, and cmph falls
*     through the OR-AND-invert's threshold (pdg through 0.35 V, rising) at vctrl 0.489 / 0.490 /
*     0.485 V at tt 25 / -40 / 105 C, 0.502 / 0.498 at ss -40 / 105 C, 0.479 / 0.474 at ff -40 /
*     105 C; with the pull-down on, Nhsw opens, the load is Rh1 alone and the pull-down stays on
*     until vctrl is down to 0.392 / 0.400 / 0.381, 0.411 / 0.393 and 0.392 / 0.372 V (the
*     comparator and its gate alone with end high, vctrl ramped 0.3 to 0.7 V and back over 20 ns,
*     a scratch deck), 13 to 47 mV above the startup bench's settled vctrl at those points
*     (0.3667, 0.3837, 0.3408, 0.3975, 0.3634, 0.3727, 0.3251 V), so the detector climbs the
*     last mV. The upper trip lies 54 mV or more above the band tops' vctrl (up to about 0.42 V
*     over the corners; the tuning bench at tt on this cell read at most 0.4102 V, band 0 fine 0
*     at -40 C, against a trip of 0.490 V there) and above the window's top near 0.47 V at ss
*     105 C. Without the hysteresis (one load) the comparator turned the pull-down off
*     gradually near its trip and the detector took the last 90 to 130 mV: at best 7.030 ns at
*     ss -40 C (trip about 0.51 V); with it, Nhc of nfin 1 on 100 / 47 kohm (the same trips, half
*     the current) released late through Rh1 into cmph's capacitance and vctrl undershot to
*     0.366 V at ss -40 C (release 0.407): 5.172 ns there, 4.667 at ss 105 C, against 4.691 and
*     1.635 with nfin 2 on 50 / 23.5 kohm (the failure note of the FLL's fast start, trials 8-10).
*   Ccm 1 fF (ideal, cfac) from cmph to vdd with ic = 0 (read only by a transient with uic): the
*     hysteresis makes the comparator bistable between its two trips, and under uic cmph starts
*     at 0 V, the on state; a bench preset inside the band then kept the pull-down on: the tuning
*     bench's deck of tt 105 C band 0 fine 0 with vctrl preset at 0.45 V (scratch) fell to
*     0.351 V at 1 ns against 0.436 V with the cell before. With Ccm charged to 0 V across it,
*     cmph starts near vdd (off) and that deck follows the cell before within 0.1 mV over its
*     4.5 ns. 5 fF did the same but slowed the release (cmph rising through Rh1): vctrl undershot
*     to 0.328 / 0.320 V and the latched start took 5.597 / 5.771 ns at ss -40 / 105 C. In a
*     power-up Ccm moves cmph with the supply (off); an operating point ignores it and may land
*     in either state inside the band (a DC operating point of the comparator and its gate at
*     vctrl 0.42 V gave the on state at 25 and 105 C); the tuning bench's operating point holds
*     vctrl by a source and gives the runs only freq_det's m0, sp and enb.
*   Npdp3 pmos_lvt nfin 6 (gate cmph) beside the series pair and Npdn3 nmos_lvt nfin 24 under the
*     parallel pair: pdg = not ((cmp2 or end) and cmph), so the pull-down is on while the window
*     asks for it as before or while cmph is low. Npdn3 of four times the width so that pdg falls
*     as fast as through the single device of before: of nfin 12 the window's pull-down let go
*     later in the 1.4 ns after the en rise, vctrl lay up to 1.3 mV (ss -40 C) and 2.5 mV (ss
*     105 C) off the cell before's after a 32 ns en low, and that start took 2.952 / 0.417 ns at
*     ss -40 / 105 C against 2.698 / 0.641 (the startup bench; nfin 24: 2.696 / 0.649).
*   With en high and the power-on pulse over (por at vdd, end high): pe and pa low, Nrsw, Nrcmp,
*     Nrcmp2 and Nswu off, Npc's gate at vdd, Npd2's at vss, the transmission gate off (vhold
*     falls to about 0.04 V). Static current into vctrl against the cell with the pull-down (DC
*     operating point, bias on, vctrl forced to 0.30, 0.37 and 0.42 V, vs to 0.13 V): +4 nA at
*     tt 25 C, +0.09 to +0.10 uA at ss 105 C, +0.16 to +0.18 uA at ff 105 C, none at ff and ss
*     -40 C, at most 0.018 % of the detector's 1 mA; the current into vs the same to the printed
*     digits. The hold adds 7.2 fF on vctrl (Junctions, below).
*   The rail comparator with en high, in regulation (off: cmph high, pdg within 4 mV of vss):
*     nothing of it flows into vctrl but Nhc's gate current. bias_r and freq_det in a DC
*     operating point (en high, lp 0, vctrl forced to 0.30 and 0.37 V, vs to 0.13 V) against the
*     cell before: the current into vctrl and into vs the same to the print's resolution (at
*     most 14 nA apart, on currents of 0.05 to 3 mA), the supply current higher by 1.2 / 6.1 uA
*     at tt 25 C, 0.4 / 4.4 at tt -40 C, 2.6 / 9.6 at tt 105 C, 0.25 / 2.9 at ss -40 C, 1.7 / 6.2
*     at ss 105 C, 0.7 / 6.4 at ff -40 C, 3.8 / 14.8 uA at ff 105 C (Nhc's drain current through
*     Rh1 || Rh2, and at 105 C Npdp3 a little on with cmph below vdd), at most 1.5 % of the
*     detector's 1 mA. At 0.42 V these operating points land in the on state (the band, above);
*     the comparator and its gate alone, off, gave 12.1 uA at tt -40 C, 8.7 at ss -40 C, 16.4 at
*     ff -40 C ((vdd - cmph) / 16 kohm). The fll
*     bench read freq_det's current at 4 GHz (vctrl 0.367 V, tt 25 C) 6.1 uA above the cell
*     before's in the low-noise mode, 5.4 uA in the low-power mode (design history).
*   Weaknesses: the window and the replica follow each corner's 4 GHz vctrl, not the code's own:
*     a code whose vctrl lies below the window is pulled to its lower edge while pe is high, and a
*     long en low leaves vctrl at the replica's level, up to 21 mV off (only each corner's 4 GHz
*     code was run). The power-on pulse is an RC: a supply that ramps slower than about 5 ns with
*     en high gets the power-up trip late. A power-up with en high from the start reaches only the
*     power-up trip and the FLL does the rest (2.6 to 6.1 ns, below). The rail comparator's trip
*     is a fixed current density of Nhc, not the code's vctrl: a code that needed 0.47 V or
*     more (none of the tuning bench's at tt) would be pulled down to the release and climb back
*     again, and a step or overshoot of vctrl above the trip in regulation has the same effect;
*     its margin over the band tops at ss and ff was read from the DC sweeps only (the tuning
*     bench was run at tt alone). Its release lies above each corner's 4 GHz vctrl but below a
*     band top's, so a latched start on a fast code ends in the detector's climb.
*
* Junctions: every device carries its source/drain junction geometry by the project's rule (a
*   diffusion nfin x 27 nm wide, 34 nm long at an unshared end, 17 nm on a node shared with a
*   neighbour of the same type: area nfin*27n*L, perimeter nfin*27n + 2L). Shared here: sp (Nm2's
*   source with Nlp0's drain), vctrl between Nm1 and Npd2 (as between Nm1 and the earlier
*   pull-down), and the inside nodes of the gates' series stacks (x2, x3, y1, y2, z1). At tt 25 C
*   (operating point, ngspice show cjst/cjdt) they add 80 fF on vctrl from Nm2 and Nm1 (40.6 and
*   39.6; 0.5 % of C1) and 5.3 fF from the hold's drains (en high, vctrl 0.37 V: Npc 3.28, Npd2
*   1.60, Ntgn and Ntgp 0.23 each), beside 1.9 fF of the comparators' gates on vctrl (ngspice's
*   cggi: Ncmp and Ncmp2 0.19 each, Ncmpu 1.52): 7.2 fF, 0.045 % of C1, read before the rail
*   comparator, whose Nhc adds a gate of 2 fins on vctrl (not read, about 0.05 fF at the
*   others' 0.024 fF a fin); 43 fF
*   on vs (Nm1's source; 0.3 % of CL), 51 fF on sp and 8.5 fF on m0; 0.26 fF or less on each
*   small device.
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
*   - the pull-down replaced by the hold and the precharge (Hold, above): 36 devices. The startup
*     bench of commit 5e0c0c3 on this cell (its benches/startup.py and startup.sp run outside the
*     configuration on these cells: the DCO with its FLL closed, the divider and clk_buf on 20 fF,
*     the corner's first 4 GHz code; power-up from every node at 0 V with the supply ramped over
*     0.5 ns and en rising at 0.6 ns, en low for 2, 8 and 32 ns from a running DCO, a 5 % supply
*     step, and the ring's latched pattern at vctrl 0.69 V with en high from t = 0; ns from each
*     event until the ADC clock stays within 5 % of settled, the limit 10 ns; schematic,
*     2026-12-21; 16.9 one-core minutes for the seven points):
*       point      power-up  en low 2 ns  8 ns   32 ns  supply step  latched
*       tt 25 C    1.832     0.274        1.016  1.820  0.053        6.413
*       tt -40 C   2.738     1.000        1.689  2.278  0.134        6.314
*       tt 105 C   3.176     0.354        1.517  1.965  0.165        6.183
*       ss -40 C   4.160     0.678        1.998  2.831  0.079        none
*       ss 105 C   4.001     0.436        0.916  2.631  0.201        none
*       ff -40 C   2.618     0.924        0.439  1.573  0.101        4.013
*       ff 105 C   2.896     1.499        1.443  2.107  0.126        4.105
*     With the pull-down (the same bench, 2026-12-21, its failure note of then): power-up none
*     (not within 5 % in 11 ns) at tt, tt -40 and ff -40 C, 10.322 ns at ss 105 C; en low 32 ns
*     9.304 at tt, 10.328 at tt -40 C. "none" here: the latched start with en high from t = 0 is
*     the FLL's alone, as before (vctrl still about 0.37-0.40 V and the clock over 5 % fast at
*     11 ns at ss); the watchdog's restart of a stopped ring, the latched pattern at 0.69 V with
*     en low for 32 ns first, ran within 5 % in 0.549 / 4.116 / 1.763 ns at tt 25 / ss -40 /
*     ss 105 C (scratch decks, 11 ns after the en rise): the window pulled vctrl from 0.69 V to
*     0.375 V within 2 ns of en low at ss 105 C (at ss -40 C vs stayed at 0.139 V against 0.099
*     settled, and the clock overshot to 5.1 GHz). Scratch decks on the bench's circuit (10 ns
*     from the event, judged against their own last 2 ns): en rising with the supply (from t = 0)
*     3.908 / 3.395 / 4.344 ns at tt 25 / -40 / 105 C, 4.434 / 6.124 at ss -40 / 105 C, 2.646 /
*     3.548 at ff -40 / 105 C (with the pull-down such a start waits for the FLL from 0 V, as the
*     power-up above); en rising 20 ns after the supply (the start from the bias off) 2.479 /
*     2.201 / 2.928 ns at tt 25 / -40 / 105 C, 3.557 / 4.054 at ss -40 / 105 C, 0.951 / 2.114 at
*     ff -40 / 105 C.
*     fll bench at tt (signoff sim, bw_mhz; the cell with the pull-down in brackets, the same day):
*     100.820 MHz at tt 25 C (100.876), 103.300 at tt -40 C (97.389), 83.304 at tt 105 C
*     (83.627); at 4 GHz low-noise / low-power 188.21 / 118.69 MHz (181.21 / 117.60), 4.03257 GHz
*     before the step (4.03300), vctrl 0.3671 V and vs 0.1340 V (the same): the per-mode figures
*     move by a few % with the step's phase in the bank's cycle (docs/failures/fll-step-phase.md),
*     the least of them by 0.06 % at tt. freq_det's current over the 4 GHz window (6.5-10 ns of a
*     start under uic) read 1.02950 / 0.61546 mA against 1.02551 / 0.61405: the power-on RC's
*     charging current ((vdd - por) / Rpor, about 3 uA at 8 ns and 1.4 uA at 14 ns), which only a
*     start this recent draws. 9.5 one-core minutes (8.7 before).
*     tuning bench at tt (signoff sim; the cell with the pull-down in brackets): tt -40 C f_low
*     2.3703 GHz (2.3686), f_high 6.0603 (6.0642), overlap 4.095 % (4.106), fine gain 1.712 %
*     (1.827), swing 101.16 % (101.13), duty 52.134 % (52.140); tt 105 C f_low 2.4487 (2.4479),
*     f_high 6.1211 (6.1200), overlap 4.017 (3.995), fine gain -2.614 (-2.585), swing 100.64
*     (100.60), duty 52.988 (52.989): frequencies within 0.07 %, every row met as before; 7.5
*     one-core minutes (6.8 before).
*     pushing bench at tt (signoff sim, the same day; the cell with the pull-down in brackets):
*     0.1340 / 0.1516 / 0.1188 %/% at tt 25 / -40 / 105 C (0.1400 / 0.1576 / 0.1191); at tt 25 C
*     the slopes below and above vdd read 0.1340 and 0.1294 (0.1324 and 0.1400), and the 4 GHz
*     clock at vdd over 8.2-19.7 ns 4.000559 GHz (3.999628); 5.7 one-core minutes. Not run on this
*     cell: fll, tuning and pushing at ss and ff, ripple, loop, model, offset.
*   - the rail comparator (Nhc, Rh1, Rh2, Nhsw, Ccm; Npdp3 and Npdn3 in the pull-down's gate):
*     40 devices. The startup bench as it stands on its own branch (benches/startup.py and
*     startup.sp copied to a scratch folder and run outside the configuration on these cells,
*     the runs one after the other; its cases as above, en low at 8-10, 17-25 and 32-64 ns, the
*     supply step at 74 ns, and the start from the bias off, en rising at 2 ns; schematic,
*     2026-12-21; 11.0 one-core minutes for the seven points), against the same bench's runs on
*     the cell before (in brackets where they differ by more than 0.01 ns):
*       point     power-up     en low 2 ns  8 ns         32 ns        step         latched      bias off
*       tt 25 C   1.831        0.280        1.285        1.859        0.111        3.609 (6.427) 2.477
*       tt -40 C  2.502        0.481        1.651        1.002        0.003 (.013) 3.484 (6.335) 2.496
*       tt 105 C  3.175        0.354        1.519        2.008 (1.977) 0.226 (.188) 3.431 (6.436) 1.819
*       ss -40 C  4.158        0.365        1.912        2.952 (2.698) 0.071       4.691 (none) 3.665
*       ss 105 C  4.001        0.222        0.944        0.650        0.086 (.047) 1.635 (none) 4.486
*       ff -40 C  1.466        0.467 (.731) 1.290 (1.538) 1.382       0.149        2.638 (4.001) 0.676
*       ff 105 C  2.895 (3.159) 1.960       1.916        1.177 (1.390) 0.155 (.123) 2.843 (4.113) 0.870
*     fb's first edge after each en rise within 0.04 ns of before (t_fb_ns 3.573 to 4.853 ns
*     against the watchdog's 32 ns). vctrl against the cell before's over the bench's chain run:
*     within 0.3 mV but in the 1.4 ns after an en rise (+2.2 mV at ff -40 C after the 8 ns en
*     low, -1.3 mV at ss -40 C after the 32 ns one) and during the 32 ns en low at 105 C (1.6 to
*     2.1 mV lower at its end: about 1 nA more out of C1; pdg rests 1 to 4 mV above vss through
*     the new stack, a likely cause, not isolated); within 2.2 mV everywhere. The cases that
*     moved are those whose clock ends near the 5 % edge, where a mV moves the last period out
*     of or into the tolerance; every case within 4.7 ns, every fb edge within 4.9 ns.
*     fll bench at tt (signoff sim, this cell): bw_mhz 100.575 MHz at tt 25 C (100.820
*     before), 100.113 at tt -40 C (103.300), 83.969 at tt 105 C (83.304); at 4 GHz 4.03277 GHz
*     before the step (4.03257), vctrl 0.3671 V and vs 0.1340 V (the same), low-noise / low-power
*     180.85 / 115.38 MHz (188.21 / 118.69; first order 113.94 / 71.24 against 116.99 / 72.19),
*     within the spread of the fit with the step's phase (docs/failures/fll-step-phase.md);
*     freq_det's current over the 4 GHz window 1.03561 / 0.62090 mA (1.02950 / 0.61546), +6.1 /
*     +5.4 uA: the rail comparator's own (above). 10.1 one-core minutes.
*     tuning bench at tt (signoff sim, this cell): tt -40 C f_low 2.3711 GHz
*     (2.3703 before), f_high 6.0663 (6.0603), overlap 4.160 % (4.095), fine gain 1.639 % (1.712),
*     swing 101.17 % (101.16), duty 52.147 % (52.134); tt 105 C f_low 2.4494 (2.4487), f_high
*     6.1225 (6.1211), overlap 3.975 (4.017), fine gain -2.630 (-2.614), swing 100.60 (100.64),
*     duty 52.992 (52.988): every row met; every point's vctrl within 0.08 mV of before, its
*     frequency within 0.154 % (tt -40 C band 1 fine 0, whose run before drifted by 0.165 %
*     itself); three points of the -40 C run unsettled against two before, none at 105 C; the
*     highest vctrl 0.4101 V (-40 C) and 0.3858 V (105 C). 7.7 one-core minutes.
*     Not run on this cell: pushing, ripple, loop, model, offset, and fll and tuning at ss and
*     ff (the rail comparator's margin at ss and ff is from the DC sweeps alone).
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
Nrsw rf en vdd vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Rrep rf vhold {2.09k*rfac}
Nrep vhold vhold vss vss nmos_rvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Ntgn vctrl enb vhold vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Ntgp vctrl en vhold vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
* en delayed: enbd follows enb at once when en falls (Nenf) and through Rend/Cend when it rises;
* end = not enbd, pe = not end: pe is high while en is low and about 1.4 ns after it rises
Nenf enbd en vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Rend enb enbd {20k*rfac}
Cend enbd vss {100f*cfac}
Nendp end enbd vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nendn end enbd vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npep pe end vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npen pe end vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* power-on pulse: por rises through Rpor into Cpor; pa = not por, high about 5 ns after power-up
Rpor vdd por {70k*rfac}
Cpor por vss {100f*cfac}
Npap pa por vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npan pa por vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* window comparators on vctrl, loaded while pe is high: Ncmp (2 uA a fin) trips low, Ncmp2 (4.5 uA
* a fin) high; the power-up comparator Ncmpu (0.25 uA a fin), switched on by pa (Nswu)
Nrcmp rc end vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Rcmp rc cmp {21.9k*rfac}
Ncmp cmp vctrl vss vss nmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nrcmp2 rc2 end vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rcmp2 rc2 cmp2 {9.7k*rfac}
Ncmp2 cmp2 vctrl vss vss nmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
* rail comparator Nhc on Rh1, and Rh2 through Nhsw while the pull-down is off (a hysteresis), en
* high or low: cmph falls when vctrl is far above every code's vctrl and turns the pull-down on;
* Ccm (ic 0) starts cmph at vdd, off, under uic
Rh1 vdd cmph {50k*rfac}
Ccm cmph vdd {1f*cfac} ic=0
Nhsw rh2 pdg vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Rh2 rh2 cmph {23.5k*rfac}
Nhc cmph vctrl vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Rcmpu vdd cmpu {21.9k*rfac}
Ncmpu cmpu vctrl swu vss nmos_rvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nswu swu pa vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* pull-up Npc, gate pcg = not ((pe and cmp) or (pa and cmpu)); pull-down Npd2, gate pdg =
* not (cmp2 or end)
Npgp1 y2 pe vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=5.508e-15 psej=3.92e-07 pdej=3.58e-07
Npgp2 y2 cmp vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=5.508e-15 psej=3.92e-07 pdej=3.58e-07
Npgp3 pcg pa y2 vdd pmos_lvt l=20n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=3.58e-07 pdej=3.92e-07
Npgp4 pcg cmpu y2 vdd pmos_lvt l=20n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=3.58e-07 pdej=3.92e-07
Npgn1 pcg pe x2 vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=2.3e-07
Npgn2 x2 cmp vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.96e-07
Npgn3 pcg pa x3 vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=2.3e-07
Npgn4 x3 cmpu vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.96e-07
Npc vctrl pcg vdd vdd pmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Npdp1 y1 cmp2 vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.96e-07
Npdp2 pdg end y1 vdd pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=2.3e-07
Npdp3 pdg cmph vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Npdn1 pdg cmp2 z1 vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=2.3e-07
Npdn2 pdg end z1 vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.96e-07 pdej=2.3e-07
Npdn3 z1 cmph vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=1.102e-14 psej=7.16e-07 pdej=6.82e-07
Npd2 vctrl pdg vss vss nmos_rvt l=20n nfin=128 asej=1.175e-13 adej=5.875e-14 psej=3.524e-06 pdej=3.49e-06
C1 vctrl vss {16p*cfac}
CLa vs vss {10.24p*cfac}
CLb vs vdd {5.76p*cfac} ic={0.13-vdd}
Cw_enb enb vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_sp sp vss {cwire}
Cw_rf rf vss {cwire}
Cw_vhold vhold vss {cwire}
Cw_enbd enbd vss {cwire}
Cw_end end vss {cwire}
Cw_pe pe vss {cwire}
Cw_por por vss {cwire}
Cw_pa pa vss {cwire}
Cw_rc rc vss {cwire}
Cw_cmp cmp vss {cwire}
Cw_rc2 rc2 vss {cwire}
Cw_cmp2 cmp2 vss {cwire}
Cw_swu swu vss {cwire}
Cw_cmpu cmpu vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_pcg pcg vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_pdg pdg vss {cwire}
Cw_cmph cmph vss {cwire}
Cw_rh2 rh2 vss {cwire}
Cw_z1 z1 vss {cwire}
.ends
