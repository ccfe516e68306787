* bias_r: resistor-defined bias of the frequency-locked loop.
*   One replica branch, vdd -> R0r -> PMOS diode stack -> Rmid -> enable switch -> NMOS diode
*   stack -> Rsw -> vss, sets the gate voltages of the detector's PMOS (vgp) and NMOS (vgn) stacks.
*   The detector's main branch repeats R0 and both stacks at the same current, so VR/Vsw = R0/Rsw and
*   fout = 2*VR/(Vsw*R0*Csw) = 2/(Rsw*Csw): the settled frequency follows a resistor and a
*   capacitor, not the thresholds or the supply; the diodes' Vgs only set the current. VR and Vsw
*   themselves follow the supply (Supply share, below).
*
* Ports
*   vdd, vss   supply and ground
*   en         1 = bias on; 0 opens the replica, pulls vgp to vdd and vgn to vss (detector off)
*   lp         1 = low-power mode: R0r, Rmid and Rsw doubled; the current falls to 0.63x, not
*              0.5x, and VR and Vsw are not kept: 0.092 / 0.102 V and 0.133 / 0.167 V in
*              lp=0 / lp=1 (tt 25 C operating point, Sizes below); their ratio, and so the
*              frequency, is what the doubled resistors keep
*   vr         node vdd - VR (the top of the PMOS diode stack), for probing
*   vsw        node Vsw (the top of Rsw), for probing
*   vgp, vgn   gates of the detector's PMOS and NMOS
*
* Topology
*   R0r = 79.6875 + 79.6875 ohm (the second shorted by a PMOS switch when lp=0, as in freq_det's
*   R0); Rmid = 45.48 + 45.48 ohm (second shorted by an NMOS switch when lp=0): a level shift that
*   keeps VR + Vsw low enough for the vctrl window at every corner;
*   each diode a stack of two 20 nm devices, nfin 4800 at the drain (the gate's end) over nfin
*   1600 at the source, the detector's stack (freq_det): the source-end device runs at about 50 mV
*   of Vds (pm, nm) and shields the drain end's DIBL, so that the detector's stacks pass the
*   replica's current at their own Vds, which follows the supply and vctrl;
*   Rsw: 125 ohm to vss through an NMOS switch (gate lpb, nfin 1024) or 250 ohm through one of half
*   the width (gate lp, nfin 512), so the switch's drop is the same share of Rsw in both modes.
*
* Sizes (the branch is 16 times an earlier 65 uA replica, the current ~1 mA)
*   current 1.020 mA (lp=0), 0.642 mA (lp=1) at tt 25 C (operating point): the detector matches
*     this replica's current. lp=1 draws 0.63x, not 0.5x: in lp=0 R0 and Rsw carry their bypass
*     switches' on-resistance and the diodes sit at another Vgs (VR 0.092/0.102 V, Vsw
*     0.133/0.167 V in lp=0/lp=1; vgp 0.405 V, vgn 0.326 V in lp=0). The
*     paper's switched-capacitor phase noise (Jang et al., Section III, eq. (34)) falls as
*     1/I at fixed VR and Vsw: -71.3 dBc/Hz at 1 MHz for the earlier 65 uA, -83.1 for 1 mA (hand
*     evaluation at 4 GHz, 300 K), which takes the estimated jitter from 8-14 ps to about 2.5 ps
*     against the specification's 5 ps; the replica costs 0.7 mW of the 20 mW row. A replica at a
*     fraction of the detector's current (mirror ratio) was rejected: its diodes would sit at
*     another current density from the detector's devices and VR/Vsw would track R0/Rsw less well.
*   diode stacks pmos_slvt / nmos_slvt l=20n, nfin 4800 (drain end, Nmpb / Nmna) over 1600
*     (source end, Nmpa / Nmnb): weak inversion at ~1 mA (gm/I near the maximum, the paper's choice
*     for M1/M2), matched to freq_det's stacks. Against single devices of nfin 3200 (which these
*     replaced) a DC model of bias_r and freq_det (vctrl held, vs sunk by a copy of the detector
*     PMOS's current, so that f goes as I / vs; scratch deck, 2026-12-23) read the supply pushing
*     0.080 against 0.184 %/% at tt 25 C, vctrl 0.37 V, and 0.148 against 0.263 at ss 105 C,
*     vctrl 0.39 V (the 5 GHz point). Of the single devices' 0.19 %/% at tt, the detector PMOS's
*     current against the replica's gave 0.08, vs against Vsw 0.08 and the Rsw switch 0.02. The
*     ratio 3 puts the source end at 1.5-2 kT/q; wider stacks of the same ratio (12000 / 4000)
*     gained 0.01-0.03 %/% more and pulled vctrl harder at every uic start (each device's own
*     internal drain node starts at 0 V and no .ic reaches it), a stack of 3200 over 1600 lost
*     0.02-0.03 %/% (docs/failures/pushing-5ghz-ss.md).
*   R0 79.6875 ohm, Rsw 125 ohm (ideal, rfac): Csw = 2/(Rsw f) = 4 pF at 4 GHz nominal; VR
*     0.092 V, Vsw 0.133 V at tt (VR + Vsw 0.225 V). R0 is 0.75 of the earlier 106.25 ohm: the
*     stacks need more Vds than one device, and at 5 GHz at ss the ring's vctrl (0.39-0.42 V) left
*     the detector's PMOS 0.12-0.16 V; the lower VR gives it 28 mV more. The switched-capacitor
*     FLL's noise coefficient rises by about 11 % (the budget's R0 and M2 terms, Jang et al., Section III,
*     eq. (32), at VR 0.097 against 0.129 V, ss 105 C). VR + Vsw 0.40 V (the paper's proportion at
*     0.7 V) left the detector no room for vctrl at ff 105 C: see the design history.
*   Rmid 45.48 ohm: moves the rest of the supply, after the two stacks' Vgs, out of VR + Vsw into
*     the vctrl window, set so that the current at tt 25 C is the earlier cell's (1.02 mA); the
*     stacks' Vgs lie about 25 mV above the single devices' at the same current
*   enable switch nmos_slvt nfin=512 between the diodes: its drop only shifts vgn against vgp, it
*     is in neither resistor, so it does not move the frequency.
*   lp switches: PMOS nfin 640 (as in freq_det), NMOS nmos_slvt nfin 384 across Rmid's second
*     half (16x the earlier 40 and 24, for the same drop at 16x the current).
*   pull-up/down nfin 2, inverters nfin 2: static.
*
* Supply share: the current is (vdd - the diodes' Vgs) / (R0 + Rmid + Rsw), so VR and Vsw follow
*   the supply: at the operating point (bias_r alone at vdd and 1.01 vdd) Vsw moves by 0.350-0.384
*   V/V (low-noise mode, tt/ss/ff at -40, 25 and 105 C; 0.403-0.427 V/V in the low-power mode),
*   1.9 % for 1 % of vdd at tt 25 C. Their ratio does not move, so the DC frequency does not follow
*   it, but the detector's vs must follow Vsw: freq_det refers 0.42 of its CL to vdd so that
*   following costs the loop little charge (its header has the figures). A bias whose current does
*   not follow the supply (beta multiplier) was tried and rejected: it took 1-4 ns to start and
*   broke the tuning rows.
*
* Junctions: every device carries its source/drain junction geometry by the project's rule (a
*   diffusion nfin x 27 nm wide, 34 nm long at an unshared end, 17 nm on a node shared with a
*   neighbour of the same type: area nfin*27n*L, perimeter nfin*27n + 2L). Shared here: vr
*   (Nmpa's source, Nlp0's drain), the stacks' inside nodes pm and nm, vgp (Nmpb, Npu), m2 (Nlpm,
*   Nen) and vgn (Nen, Nmna, Npd). At tt 25 C (operating point, ngspice show cjst/cjdt) they add
*   30 fF on vr, 84 fF on pm, 61 fF on vgp, 66 fF on vgn, 83 fF on nm, 22 fF on vsw, 11 fF on m2,
*   14 fF on h1, 7 fF on h2, 9 fF on r1, 5 fF on m1; the devices of nfin 2 add 0.1 fF or less each.
*
* Design history
*   - earlier 65 uA replica (tt 25 C): hp 63.4 uA, Rsw,eff 2082 ohm; lp 37.9 uA, Rsw,eff
*     4164 ohm (2.00x); over corners (hp) vr 0.537-0.618 V, vsw 0.103-0.189 V; lp vsw
*     0.114-0.206 V.
*   - rescaled by 16 for noise (tt 25 C operating point): lp=0 1.014 mA, vr 0.580 V, vsw 0.132 V,
*     vgp 0.418 V, vgn 0.291 V; lp=1 0.606 mA, vr 0.571 V, vsw 0.158 V. Per corner and
*     temperature the tuning bench records vsw and the detector's headroom (tuning_points.csv).
*   - junction geometry added (every device), the operating point unchanged in the first three
*     digits.
*   - the diodes as stacks of 4800 over 1600 fins, R0 79.6875 ohm (from 106.25) and Rmid 45.48
*     ohm (from 93.75), with freq_det's stacks, for the supply pushing at 5 GHz
*     (docs/failures/pushing-5ghz-ss.md): 15 devices.
*
.subckt bias_r vdd vss en lp vr vsw vgp vgn
Ninp_en enb en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ninn_en enb en vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ninp_lp lpb lp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ninn_lp lpb lp vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
R0ra vdd r1 {79.6875*rfac}
R0rb r1 vr {79.6875*rfac}
Nlp0 vr lp r1 vdd pmos_lvt l=20n nfin=640 asej=5.875e-13 adej=2.938e-13 psej=1.735e-05 pdej=1.731e-05
Nmpa pm vgp vr vdd pmos_slvt l=20n nfin=1600 asej=7.344e-13 adej=7.344e-13 psej=4.323e-05 pdej=4.323e-05
Nmpb vgp vgp pm vdd pmos_slvt l=20n nfin=4800 asej=2.203e-12 adej=2.203e-12 psej=0.0001296 pdej=0.0001296
Rmida vgp m1 {45.4800*rfac}
Rmidb m1 m2 {45.4800*rfac}
Nlpm m2 lpb m1 vss nmos_slvt l=20n nfin=384 asej=3.525e-13 adej=1.763e-13 psej=1.044e-05 pdej=1.04e-05
Nen m2 en vgn vss nmos_slvt l=20n nfin=512 asej=2.35e-13 adej=2.35e-13 psej=1.386e-05 pdej=1.386e-05
Nmna vgn vgn nm vss nmos_slvt l=20n nfin=4800 asej=2.203e-12 adej=2.203e-12 psej=0.0001296 pdej=0.0001296
Nmnb nm vgn vsw vss nmos_slvt l=20n nfin=1600 asej=1.469e-12 adej=7.344e-13 psej=4.327e-05 pdej=4.323e-05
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
Cw_pm pm vss {cwire}
Cw_nm nm vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
.ends
