* dco: the SC-FLL-linearised DCO (level above the leaf cells; the decks include the leaves).
*   bias_r makes vgp/vgn from its replica; freq_det compares VR/R0 with the current that csw_bank
*   draws at vs and integrates the difference on vctrl; vctrl starves ring5.
*   fout = 2*VR/(Vsw*R0*Csw) = 2/(Rsw*Csw); the PLL tunes Csw (band, fine, prop); lp scales R0,
*   Rsw and the Csw switching rate together (same frequency, about half the detector current).
*   phi/phib come from tspc_div2 (clocked by p0), placed by the level above.
*
* Ports
*   vdd vss en lp             supplies, enable (1 = on), low-power mode (1 = on)
*   band0..2 fine0..9 prop    Csw code, binary; bit = 1 adds capacitance: LOWER frequency
*   rband0..1                 ring band (1 = default); bit = 1: stronger footer
*   phi phib                  fout/2 from tspc_div2
*   p0..p4 n0..n4             ring phases (p0 -> tspc_div2 and clk_buf, n0 -> clk_buf)
*   vctrl vs                  for probing and presets (4.0 GHz tt: vctrl 0.371 V, vs 0.134 V)
*   upd                       the logic's code-update flag: csw_bank takes fine and prop whole, in
*                             one discharge phase, 2 to 3 phi periods after each toggle
*
* Local nets vr, vsw, vgp, vgn carry the wire load here.
*
* Presets for a fast start (4.0 GHz, low-noise mode, prop 0, rband=1; benches/tuning.py, whose
*   tuning_runs.txt interpolates them from fine 0 and 1023 of the 4 GHz band; vctrl and vs are
*   means over the window, the fine gain is f^2 dT/dcode at 4 GHz):
*   tt 25 C  band 2 fine 598: vctrl 0.371 V, vs 0.134 V, 0.705 MHz/LSB (low-power mode: ~1 %
*            slower at the same code, vctrl 0.370 V, vs 0.160 V)
*   ss 105 C band 1 fine 515: vctrl 0.367 V, vs 0.141 V, 0.797 MHz/LSB
*   ff -40 C band 4 fine 202: vctrl 0.376 V, vs 0.130 V, 0.610 MHz/LSB
*   ring: p0=0 p1=vdd p2=0 p3=vdd p4=0, n0=vdd n1=0 n2=vdd n3=0 n4=vdd (one stage in transition
*   starts it; ring5 has no stable DC state, so any start runs: cells/ring5.sp).
*   From these the FLL is within about 0.1 % after 4-6 ns (the start kicks vctrl: see
*   docs/failures/tuning-start-kick.md). (On the earlier 65 uA cells, a 20 mV
*   vctrl offset settled with a 2-3 ns time constant, and a cold start (vctrl = 0) at tt 25 C,
*   ss -40 C and ff 105 C reached the right lock; not rerun on the rescaled cells.)
*
.subckt dco vdd vss en lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 prop rband0 rband1 phi phib p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vctrl vs upd
Xbias vdd vss en lp vr vsw vgp vgn bias_r
Xdet vdd vss en lp vgp vgn vs vctrl freq_det
Xcsw vdd vss vs phi phib lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 prop en upd csw_bank
Xring vdd vss en vctrl rband0 rband1 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 ring5
Cw_vr vr vss {cwire}
Cw_vsw vsw vss {cwire}
Cw_vgp vgp vss {cwire}
Cw_vgn vgn vss {cwire}
.ends
