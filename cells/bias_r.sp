* bias_r: resistor-defined bias of the frequency-locked loop.
*   One replica branch, vdd -> R0r -> PMOS diode -> Rmid -> enable switch -> NMOS diode -> Rsw ->
*   vss, sets the gate voltages of the detector's PMOS (vgp) and NMOS (vgn). The detector's main
*   branch repeats R0 and both devices at the same current, so VR/Vsw = R0/Rsw and
*   fout = 2*VR/(Vsw*R0*Csw) = 2/(Rsw*Csw): the frequency follows a resistor and a capacitor, not the
*   thresholds or the supply; the diodes' Vgs only set the current.
*
* Ports
*   vdd, vss   supply and ground
*   en         1 = bias on; 0 opens the replica, pulls vgp to vdd and vgn to vss (detector off)
*   lp         1 = low-power mode: R0r, Rmid and Rsw doubled, current halved, VR and Vsw kept
*   vr         node vdd - VR (the top of the PMOS diode), for probing (0.580 V at tt)
*   vsw        node Vsw (the top of Rsw), for probing (0.132 V at tt, low-noise mode)
*   vgp, vgn   gates of the detector's PMOS and NMOS (0.418 V and 0.291 V at tt)
*
* Topology
*   R0r = 1.7 k + 1.7 k (the second shorted by a PMOS switch when lp=0, as in freq_det's R0);
*   Rmid = 1.5 k + 1.5 k (second shorted by an NMOS switch when lp=0): a level shift that keeps
*   VR + Vsw low enough for the vctrl window at every corner;
*   Rsw: 2.0 k to vss through an NMOS switch (gate lpb, nfin 64) or 4.0 k through one of half the
*   width (gate lp, nfin 32), so the switch's drop is the same share of Rsw in both modes.
*
* Sizes
*   diodes pmos_slvt / nmos_slvt nfin=200 l=20n: weak inversion at ~65 uA (gm/I near the maximum,
*     the paper's choice for M1/M2), matched to freq_det's devices; lvt nfin 100-300 gave a wider
*     spread of Vsw over corners (0.07-0.19 V against 0.10-0.19 V).
*   R0 1.7 k, Rsw 2.0 k (ideal, rfac): Csw = 2/(Rsw f) = 250 fF at 4 GHz nominal, ~65 uA (0.7 V);
*     VR 0.12 V, Vsw 0.13 V at tt (VR + Vsw 0.25 V). VR + Vsw 0.40 V (the paper's proportion at
*     0.7 V) left the detector no room for vctrl at ff 105 C: see the design history.
*   Rmid 1.5 k: moves 0.1 V of the supply from VR + Vsw into the vctrl window; without it the
*     window's low edge was 0.33 V at ff 105 C against the ring's need of 0.27-0.36 V (lvt footers)
*   enable switch nmos_slvt nfin=32 between the diodes: its drop only shifts vgn against vgp, it is
*     in neither resistor, so it does not move the frequency.
*   lp switches: PMOS nfin 40 (as in freq_det), NMOS nmos_slvt nfin 24 across Rmid's second half.
*   pull-up/down nfin 2, inverters nfin 2: static.
*
* Design history
*   - replica op points (tt 25 C): hp 63.4 uA, Rsw,eff 2082 ohm; lp 37.9 uA, Rsw,eff 4164 ohm (2.00x).
*   - over corners (hp): vr 0.537-0.618 V, vsw 0.103-0.189 V; lp: vsw 0.114-0.206 V.
*   - 13 devices.
*
.subckt bias_r vdd vss en lp vr vsw vgp vgn
Ninp_en enb en vdd vdd pmos_lvt l=20n nfin=2
Ninn_en enb en vss vss nmos_lvt l=20n nfin=2
Ninp_lp lpb lp vdd vdd pmos_lvt l=20n nfin=2
Ninn_lp lpb lp vss vss nmos_lvt l=20n nfin=2
R0ra vdd r1 {1.7k*rfac}
R0rb r1 vr {1.7k*rfac}
Nlp0 vr lp r1 vdd pmos_lvt l=20n nfin=40
Nmp vgp vgp vr vdd pmos_slvt l=20n nfin=200
Rmida vgp m1 {1.5k*rfac}
Rmidb m1 m2 {1.5k*rfac}
Nlpm m2 lpb m1 vss nmos_slvt l=20n nfin=24
Nen m2 en vgn vss nmos_slvt l=20n nfin=32
Nmn vgn vgn vsw vss nmos_slvt l=20n nfin=200
Rswh vsw h1 {2.0k*rfac}
Nhp h1 lpb vss vss nmos_lvt l=20n nfin=64
Rswl vsw h2 {4.0k*rfac}
Nlpw h2 lp vss vss nmos_lvt l=20n nfin=32
Npu vgp en vdd vdd pmos_lvt l=20n nfin=2
Npd vgn enb vss vss nmos_lvt l=20n nfin=2
Cw_enb enb vss {cwire}
Cw_lpb lpb vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
.ends
