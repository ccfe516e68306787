* bias_r: resistor-defined bias of the frequency-locked loop.
*   One replica branch, vdd -> R0r -> PMOS diode -> Rmid -> enable switch -> NMOS diode -> Rsw ->
*   vss, sets the gate voltages of the detector's PMOS (vgp) and NMOS (vgn). The detector's main
*   branch repeats R0 and both devices at the same current, so VR/Vsw = R0/Rsw and
*   fout = 2*VR/(Vsw*R0*Csw) = 2/(Rsw*Csw): the settled frequency follows a resistor and a
*   capacitor, not the thresholds or the supply; the diodes' Vgs only set the current. VR and Vsw
*   themselves follow the supply (Supply share, below).
*
* Ports
*   vdd, vss   supply and ground
*   en         1 = bias on; 0 opens the replica, pulls vgp to vdd and vgn to vss (detector off)
*   lp         1 = low-power mode: R0r, Rmid and Rsw doubled; the current falls to 0.60x, not
*              0.5x, and VR and Vsw are not kept: 0.120 / 0.129 V and 0.132 / 0.158 V in
*              lp=0 / lp=1 (tt 25 C operating point, Sizes below); their ratio, and so the
*              frequency, is what the doubled resistors keep
*   vr         node vdd - VR (the top of the PMOS diode), for probing
*   vsw        node Vsw (the top of Rsw), for probing
*   vgp, vgn   gates of the detector's PMOS and NMOS
*
* Topology
*   R0r = 106.25 + 106.25 ohm (the second shorted by a PMOS switch when lp=0, as in freq_det's R0);
*   Rmid = 93.75 + 93.75 ohm (second shorted by an NMOS switch when lp=0): a level shift that
*   keeps VR + Vsw low enough for the vctrl window at every corner;
*   Rsw: 125 ohm to vss through an NMOS switch (gate lpb, nfin 1024) or 250 ohm through one of half
*   the width (gate lp, nfin 512), so the switch's drop is the same share of Rsw in both modes.
*
* Sizes (the whole branch is 16 times the earlier 65 uA replica: every resistor / 16, every
*   device's width x 16, so every node voltage stays where it was and the current is ~1 mA)
*   current 1.01 mA (lp=0), 0.61 mA (lp=1) at tt 25 C (operating point): the detector matches
*     this replica's current. lp=1 draws 0.60x, not 0.5x: in lp=0 R0 and Rsw carry their bypass
*     switches' on-resistance and the diodes sit at another Vgs, as in the earlier cells (63.4 and
*     37.9 uA, the same 1.67 ratio; VR 0.120/0.129 V, Vsw 0.132/0.158 V in lp=0/lp=1). The
*     paper's switched-capacitor phase noise (Jang et al., Section III, eq. (34)) falls as
*     1/I at fixed VR and Vsw: -71.3 dBc/Hz at 1 MHz for the earlier 65 uA, -83.1 for 1 mA (hand
*     evaluation at 4 GHz, 300 K), which takes the estimated jitter from 8-14 ps to about 2.5 ps
*     against the specification's 5 ps; the replica costs 0.7 mW of the 20 mW row. A replica at a
*     fraction of the detector's current (mirror ratio) was rejected: its diodes would sit at
*     another current density from the detector's devices and VR/Vsw would track R0/Rsw less well.
*   diodes pmos_slvt / nmos_slvt nfin=3200 l=20n (16x 200): weak inversion at ~1 mA (gm/I near the
*     maximum, the paper's choice for M1/M2), matched to freq_det's devices; lvt nfin 100-300 at
*     65 uA gave a wider spread of Vsw over corners (0.07-0.19 V against 0.10-0.19 V).
*   R0 106.25 ohm, Rsw 125 ohm (ideal, rfac; 16x below the earlier 1.7 k and 2.0 k):
*     Csw = 2/(Rsw f) = 4 pF at 4 GHz nominal; VR 0.12 V, Vsw 0.13 V at tt (VR + Vsw 0.25 V).
*     VR + Vsw 0.40 V (the paper's proportion at 0.7 V) left the detector no room for vctrl at
*     ff 105 C: see the design history.
*   Rmid 93.75 ohm: moves 0.1 V of the supply from VR + Vsw into the vctrl window; without it the
*     window's low edge was 0.33 V at ff 105 C against the ring's need of 0.27-0.36 V (lvt footers)
*   enable switch nmos_slvt nfin=512 between the diodes: its drop only shifts vgn against vgp, it
*     is in neither resistor, so it does not move the frequency.
*   lp switches: PMOS nfin 640 (as in freq_det), NMOS nmos_slvt nfin 384 across Rmid's second
*     half (16x the earlier 40 and 24, for the same drop at 16x the current).
*   pull-up/down nfin 2, inverters nfin 2: static.
*
* Supply share: the current is (vdd - the diodes' Vgs) / (R0 + Rmid + Rsw), so VR and Vsw follow
*   the supply: at the operating point Vsw moves by 1.3-2.1 % for 1 % of vdd, 0.289-0.316 V/V
*   (low-noise mode, tt/ss/ff at -40, 25 and 105 C; 0.325-0.343 V/V in the low-power mode). Their
*   ratio does not move, so the DC frequency does not follow it, but the detector's vs must follow
*   Vsw: freq_det refers 0.36 of its CL to vdd so that following costs the loop no charge (its
*   header has the figures). A bias whose current does not follow the supply (beta multiplier)
*   was tried and rejected: it took 1-4 ns to start and broke the tuning rows.
*
* Junctions: every device carries its source/drain junction geometry by the project's rule (a
*   diffusion nfin x 27 nm wide, 34 nm long at an unshared end, 17 nm on a node shared with a
*   neighbour of the same type: area nfin*27n*L, perimeter nfin*27n + 2L). Shared here: vr (Nmp's
*   source, Nlp0's drain), vgp (Nmp, Npu), m2 (Nlpm, Nen) and vgn (Nen, Nmn, Npd). At tt 25 C
*   (operating point, ngspice show cjst/cjdt) they add 51 fF on vr, 41 fF on vgp, 47 fF on vgn,
*   43 fF on vsw, 11 fF on m2, 14 fF on h1, 7 fF on h2, 9 fF on r1, 5 fF on m1; the devices of
*   nfin 2 add 0.1 fF or less each. Beside the 3200-fin diodes' gates (and the detector's) these
*   barely move the bias's start (about 100 ps).
*
* Design history
*   - earlier 65 uA replica (tt 25 C): hp 63.4 uA, Rsw,eff 2082 ohm; lp 37.9 uA, Rsw,eff
*     4164 ohm (2.00x); over corners (hp) vr 0.537-0.618 V, vsw 0.103-0.189 V; lp vsw
*     0.114-0.206 V.
*   - rescaled by 16 for noise (tt 25 C operating point): lp=0 1.014 mA, vr 0.580 V, vsw 0.132 V,
*     vgp 0.418 V, vgn 0.291 V; lp=1 0.606 mA, vr 0.571 V, vsw 0.158 V. Per corner and
*     temperature the tuning bench records vsw and the detector's headroom (tuning_points.csv).
*   - junction geometry added (every device), the operating point unchanged in the first three
*     digits; the supply share above measured on this cell.
*   - 13 devices.
*
.subckt bias_r vdd vss en lp vr vsw vgp vgn
Ninp_en enb en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ninn_en enb en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ninp_lp lpb lp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ninn_lp lpb lp vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
R0ra vdd r1 {106.25*rfac}
R0rb r1 vr {106.25*rfac}
Nlp0 vr lp r1 vdd pmos_lvt l=20n nfin=640 asej=5.875e-13 adej=2.938e-13 psej=1.735e-05 pdej=1.731e-05
Nmp vgp vgp vr vdd pmos_slvt l=20n nfin=3200 asej=1.469e-12 adej=1.469e-12 psej=8.643e-05 pdej=8.643e-05
Rmida vgp m1 {93.75*rfac}
Rmidb m1 m2 {93.75*rfac}
Nlpm m2 lpb m1 vss nmos_slvt l=20n nfin=384 asej=3.525e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.04e-05
Nen m2 en vgn vss nmos_slvt l=20n nfin=512 asej=2.35e-13 adej=2.35e-13 psej=1.386e-05 pdej=1.386e-05
Nmn vgn vgn vsw vss nmos_slvt l=20n nfin=3200 asej=2.938e-12 adej=1.469e-12 psej=8.647e-05 pdej=8.643e-05
Rswh vsw h1 {125*rfac}
Nhp h1 lpb vss vss nmos_lvt l=20n nfin=1024 asej=9.4e-13 adej=9.4e-13 psej=2.772e-05 pdej=2.772e-05
Rswl vsw h2 {250*rfac}
Nlpw h2 lp vss vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Npu vgp en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Npd vgn enb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Cw_enb enb vss {cwire}
Cw_lpb lpb vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
.ends
