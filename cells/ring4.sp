* ring4: four-stage pseudo-differential current-starved ring oscillator, the DCO's core.
*   Two rings of four inverters (p0->p1->p2->p3 and n0->n1->n2->n3) closed crossed at the end
*   (n3 drives p0, p3 drives n0), so the differential mode sees five inversions and oscillates;
*   a cross-coupled PMOS pair at each stage keeps p_i and n_i complementary. Each stage's two
*   pull-downs share one starving footer whose gate is vctrl (higher vctrl -> more current ->
*   faster). rband<1:0> adds footer width in every stage to move the free-running range by bands.
*
* Ports
*   vdd, vss   supply and ground
*   en         1 = run; 0 opens the common footer switch and the ring stops (all nodes high)
*   vctrl      control voltage from freq_det (used range 0.31-0.43 V over all corners)
*   rband0..1  band of the ring's free-running range: binary code 0..3, each step adds footer
*              width (code 1 is the default used in every measurement below; bit=1 -> faster)
*   p0..p3     ring phases of the p ring (p0 clocks tspc_div2)
*   n0..n3     ring phases of the n ring, complementary to p0..p3 (n0 feeds clk_buf)
*   p0..n3 carry their own wire load here (the ring's loop nets), plus 0.5 fF each.
*
* Topology (per stage i): main inverters p(i-1)->p(i), n(i-1)->n(i) [n3->p0, p3->n0];
*   PMOS pair p(i)<->n(i); pull-down sources on vs_i; footer vs_i -> ven (gate vctrl);
*   band footers vs_i -> rb0/rb1 (gate vctrl) with shared switches rb0/rb1 -> ven (gates rband);
*   ven -> vss through the enable switch.
*
* Sizes
*   main inverters pmos_lvt/nmos_lvt nfin=3 l=40n: twice the minimum length for flicker; with
*     0.5 fF per node the ring runs 6.4 GHz unstarved at ss 105 C (needs >= 5.0 GHz with margin);
*     l=20n ran 12.7 GHz at tt, far too fast, which forced heavy starving.
*   cross-coupled pmos_lvt nfin=2 l=40n: 2/3 of the main pull-up keeps p/n complementary at every
*     corner; nfin=1 also worked; an NMOS-only pair did not oscillate at all (common-mode latch).
*   footers nmos_rvt l=20n nfin=6 (+2 for rband0, +4 for rband1) per stage: the rvt threshold puts
*     the needed vctrl (3-5 GHz) at 0.31-0.43 V over PVT, inside the detector's window; lvt nfin=6
*     needed 0.27-0.36 V, below the window at ff 105 C. Minimum length: the FLL high-passes the
*     ring's noise within its 50-80 MHz bandwidth.
*   one footer per stage: a single shared footer left the low level at 0.2-0.34 V (supply
*     starving); per stage the drain falls to vss between transitions (low level 0.01-0.07 V).
*   band switches nmos_lvt nfin=8/16, enable nmos_lvt nfin=24: a few mV drop at 130 uA.
*   Cl 0.5 fF per node (ideal, cfac): sets the unstarved speed; 2 fF made ss 105 C too slow
*     (3.3 GHz unstarved).
*
* Design history (closed-loop bench: this ring with bias_r, freq_det, csw_bank, tspc_div2 on p0,
*   clk_buf on n0 with 20 fF; 3 ps step; rband=1)
*   - shared footer: low level 0.23-0.34 V at the useful points -> per-stage footers.
*   - NMOS-only coupling (nfin 1 and 2): no oscillation at any corner -> PMOS pair.
*   - lvt footers: window mismatch at ff 105 C -> rvt footers, vctrl 0.31-0.43 V at 3-5 GHz.
*   - range with band x fine: f_low 2.0-2.9 GHz, f_high 5.4-7.6 GHz at all corners (see csw_bank).
*   - 39 devices.
*
.subckt ring4 vdd vss en vctrl rband0 rband1 p0 p1 p2 p3 n0 n1 n2 n3
Nmpp0 p0 n3 vdd vdd pmos_lvt l=40n nfin=3
Nmpn0 p0 n3 vs0 vss nmos_lvt l=40n nfin=3
Nmnp0 n0 p3 vdd vdd pmos_lvt l=40n nfin=3
Nmnn0 n0 p3 vs0 vss nmos_lvt l=40n nfin=3
Ncp0 n0 p0 vdd vdd pmos_lvt l=40n nfin=2
Ncn0 p0 n0 vdd vdd pmos_lvt l=40n nfin=2
Nf0 vs0 vctrl ven vss nmos_rvt l=20n nfin=6
Nb00 vs0 vctrl rb0 vss nmos_rvt l=20n nfin=2
Nb10 vs0 vctrl rb1 vss nmos_rvt l=20n nfin=4
Cw_vs0 vs0 vss {cwire}
Nmpp1 p1 p0 vdd vdd pmos_lvt l=40n nfin=3
Nmpn1 p1 p0 vs1 vss nmos_lvt l=40n nfin=3
Nmnp1 n1 n0 vdd vdd pmos_lvt l=40n nfin=3
Nmnn1 n1 n0 vs1 vss nmos_lvt l=40n nfin=3
Ncp1 n1 p1 vdd vdd pmos_lvt l=40n nfin=2
Ncn1 p1 n1 vdd vdd pmos_lvt l=40n nfin=2
Nf1 vs1 vctrl ven vss nmos_rvt l=20n nfin=6
Nb01 vs1 vctrl rb0 vss nmos_rvt l=20n nfin=2
Nb11 vs1 vctrl rb1 vss nmos_rvt l=20n nfin=4
Cw_vs1 vs1 vss {cwire}
Nmpp2 p2 p1 vdd vdd pmos_lvt l=40n nfin=3
Nmpn2 p2 p1 vs2 vss nmos_lvt l=40n nfin=3
Nmnp2 n2 n1 vdd vdd pmos_lvt l=40n nfin=3
Nmnn2 n2 n1 vs2 vss nmos_lvt l=40n nfin=3
Ncp2 n2 p2 vdd vdd pmos_lvt l=40n nfin=2
Ncn2 p2 n2 vdd vdd pmos_lvt l=40n nfin=2
Nf2 vs2 vctrl ven vss nmos_rvt l=20n nfin=6
Nb02 vs2 vctrl rb0 vss nmos_rvt l=20n nfin=2
Nb12 vs2 vctrl rb1 vss nmos_rvt l=20n nfin=4
Cw_vs2 vs2 vss {cwire}
Nmpp3 p3 p2 vdd vdd pmos_lvt l=40n nfin=3
Nmpn3 p3 p2 vs3 vss nmos_lvt l=40n nfin=3
Nmnp3 n3 n2 vdd vdd pmos_lvt l=40n nfin=3
Nmnn3 n3 n2 vs3 vss nmos_lvt l=40n nfin=3
Ncp3 n3 p3 vdd vdd pmos_lvt l=40n nfin=2
Ncn3 p3 n3 vdd vdd pmos_lvt l=40n nfin=2
Nf3 vs3 vctrl ven vss nmos_rvt l=20n nfin=6
Nb03 vs3 vctrl rb0 vss nmos_rvt l=20n nfin=2
Nb13 vs3 vctrl rb1 vss nmos_rvt l=20n nfin=4
Cw_vs3 vs3 vss {cwire}
Ns0 rb0 rband0 ven vss nmos_lvt l=20n nfin=8
Cw_rb0 rb0 vss {cwire}
Ns1 rb1 rband1 ven vss nmos_lvt l=20n nfin=16
Cw_rb1 rb1 vss {cwire}
Nen ven en vss vss nmos_lvt l=20n nfin=24
Cw_ven ven vss {cwire}
Cw_p0 p0 vss {cwire}
Cl_p0 p0 vss {0.5f*cfac}
Cw_p1 p1 vss {cwire}
Cl_p1 p1 vss {0.5f*cfac}
Cw_p2 p2 vss {cwire}
Cl_p2 p2 vss {0.5f*cfac}
Cw_p3 p3 vss {cwire}
Cl_p3 p3 vss {0.5f*cfac}
Cw_n0 n0 vss {cwire}
Cl_n0 n0 vss {0.5f*cfac}
Cw_n1 n1 vss {cwire}
Cl_n1 n1 vss {0.5f*cfac}
Cw_n2 n2 vss {cwire}
Cl_n2 n2 vss {0.5f*cfac}
Cw_n3 n3 vss {cwire}
Cl_n3 n3 vss {0.5f*cfac}
.ends
