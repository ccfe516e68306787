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
*   vctrl      control voltage from freq_det (0.30-0.42 V at 3-5 GHz in the tuning runs below)
*   rband0..1  band of the ring's free-running range: binary code 0..3, each step adds footer
*              width (code 1 is the default used in every measurement below; bit=1 -> faster)
*   p0..p3     ring phases of the p ring (p0 clocks tspc_div2)
*   n0..n3     ring phases of the n ring, complementary to p0..p3 (n0 feeds clk_buf)
*   p0..n3 carry their own wire load here (the ring's loop nets), plus 0.5 fF each.
*
* Topology (per stage i): main inverters p(i-1)->p(i), n(i-1)->n(i) [n3->p0, p3->n0], each a
*   pull-up stack of two PMOS (inside node up_i / un_i) and one pull-down NMOS; PMOS pair
*   p(i)<->n(i); pull-down sources on vs_i; footer vs_i -> ven (gate vctrl); band footers
*   vs_i -> rb0/rb1 (gate vctrl) with shared switches rb0/rb1 -> ven (gates rband);
*   ven -> vss through the enable switch.
*
* Every gate is 20 nm (the kit's rule GATE.W.1): a longer channel is a series stack of 20 nm
*   devices, and less flicker comes from more fins. 47 devices.
*
* Junctions (the project's one rule for every cell): each source and drain is a diffusion
*   nfin x 27 nm wide (the model card's fpitch), 34 nm long at an unshared end and 17 nm on the
*   inside node of a pull-up stack (the only shared nodes here; every other source and drain is
*   counted unshared, the larger figure); asej/adej = nfin * 27n * L, psej/pdej = nfin * 27n + 2 L.
*   They add about 0.021 fF a fin of drain at 0.7 V (0.064 fF for 3 unshared fins on nmos_lvt,
*   from ngspice's show): on each ring node 8 fins of drain (pull-up 4, pull-down 3, pair 1),
*   about 0.17 fF, beside the 0.5 fF load, the 0.15 fF wire and 0.27-0.50 fF of gates over the
*   swing (cgg by ngspice's show at tt: 0.068 fF for nmos_lvt l=20n nfin=3 at 0 V, 0.124 fF at
*   0.35 V, scaled by fins to the next stage's 3 + 8 + 1 fins). The
*   ideal Cl (0.5 fF, cfac) is where the ring's speed is set and could give back what the
*   junctions add; here it was left at 0.5 fF: the single 20 nm pull-down has 0.7 of the gate
*   capacitance of the l=40n one it replaces (0.124 against 0.174 fF, nfin=3, 0.35 V, tt, show),
*   the 4-fin pull-up stack drives more, and with
*   0.5 fF the frequency against vctrl stays within a few % of the l=40n ring's (below).
*
* Sizes
*   pull-up pmos_lvt, a stack of two l=20n nfin=4 (up_i, un_i inside): the unstarved rising edge
*     is set by this device, so its flicker reaches the frequency directly; two 20 nm gates of 4
*     fins are 8 fin-gates of 20 nm against the old 6 (l=40n nfin=3), a third more gate area;
*     the model bench's jitter estimates stayed where they were (below). nfin=3 stacks were too weak: with 0.25 fF (and a 1x20n nfin=2 pull-down) the ring
*     reached only 5.2 GHz at ss 105 C at vctrl 0.43 V and flattened there.
*   pull-down nmos_lvt one l=20n nfin=3: in series with the starving footer, which sets the
*     falling edge's current; this device is a switch in its linear region, its flicker mostly
*     held off by the footer (reasoned, not simulated apart), and its minimum length keeps its
*     drop and its gate load small. A
*     stack of two here (with the pull-up and pair stacked too, 0.5 fF) saturated at 3.9 GHz at
*     ss 105 C: the FLL could not reach 5 GHz there (docs/failures/ring-stacked-everywhere.md).
*   cross-coupled pmos_lvt one l=20n nfin=1: about half the pull-up stack's drive (a stack of
*     two 4-fin 20 nm devices drives about as 2 single fins), between the old pair's 2/3 (nfin=2
*     against nfin=3 at l=40n) and its 1/3 (nfin=1, which also worked); a pair of two-device
*     nfin=2 stacks cost 10 % of speed at every corner (its gates and junctions), which Cl
*     would have had to give back (0.45 fF tried: 3.65 against 4.12 GHz at tt 25 C, 0.37 V).
*   footers nmos_rvt l=20n nfin=6 (+2 for rband0, +4 for rband1) per stage: the rvt threshold puts
*     the needed vctrl (3-5 GHz) at 0.30-0.42 V over PVT, inside the detector's window; lvt nfin=6
*     needed 0.27-0.36 V, below the window at ff 105 C. One 20 nm device: its current at vctrl in
*     the window with few fins (speed, and small capacitance on vs_i); a stack would need twice
*     the fins for the same current. Its flicker moves the frequency, and the FLL takes that
*     back within its bandwidth (the fll bench at ss, 2026-12-20, schematic: 105 MHz in the
*     low-noise and 68 MHz in the low-power mode at 4 GHz, 45 MHz the least at 3.0 and 5.0 GHz).
*   one footer per stage: a single shared footer left the low level at 0.2-0.34 V (supply
*     starving); per stage the drain falls to vss between transitions (low level 0.01-0.07 V).
*   band switches nmos_lvt nfin=8/16, enable nmos_lvt nfin=24: a few mV drop at 130 uA.
*   Cl 0.5 fF per node (ideal, cfac): sets the unstarved speed; 2 fF made ss 105 C too slow
*     (3.3 GHz unstarved, the earlier l=40n ring).
*
* Free-running frequency against vctrl (scratch deck: this ring with tspc_div2 on p0 and clk_buf
*   into 20 fF, vctrl held, 4 ns from the start pattern, read over the last 2 ns; schematic,
*   2026-12-20; not a bench of the project), GHz at vctrl 0.34 / 0.37 / 0.40 / 0.43 V, this ring
*   against the l=40n ring (stop: under three edges in the last 2 ns):
*     tt 25 C     2.46 / 4.12 / 6.00 / 7.64   against 2.37 / 3.94 / 5.86 / 7.61
*     ss -40 C    stop / 2.07 / 3.90 / 5.79   against stop / 2.13 / 3.88 / 5.92
*     ss 105 C    2.95 / 4.15 / 5.28 / 6.05   against 2.88 / 4.16 / 5.34 / 6.08
*     ff -40 C    1.87 / 3.82 / 6.36 / 9.04   against 1.87 / 3.57 / 5.87 / 8.56
*     ff 105 C    4.85 / 6.53 / 8.20 / 9.49   against 4.39 / 6.08 / 7.79 / 9.10
*   so the FLL finds each frequency within a few mV of where it found it before.
*
* Design history (closed-loop bench: this ring with bias_r, freq_det, csw_bank, tspc_div2 on p0,
*   clk_buf on n0 with 20 fF; 3 ps step; rband=1)
*   - shared footer: low level 0.23-0.34 V at the useful points -> per-stage footers.
*   - NMOS-only coupling (nfin 1 and 2): no oscillation at any corner -> PMOS pair.
*   - lvt footers: window mismatch at ff 105 C -> rvt footers, vctrl 0.31-0.43 V at 3-5 GHz.
*   - range with band x fine: f_low 2.0-2.9 GHz, f_high 5.4-7.6 GHz at all corners (see csw_bank).
*   - l=40n main inverters and pair (39 devices): drawn as the rule GATE.W.1 does not allow.
*   - every l=40n device as a stack of two 20 nm devices: slower by about 25 % and saturating at
*     3.9-4.3 GHz at ss 105 C (no 5 GHz point at ss in the fll bench) -> not kept.
*   - this ring: stacked pull-ups, single 20 nm pull-downs and pair, junctions on every device;
*     47 devices.
*
* Runs of this ring (signoff sim, one bench at one corner, schematic, 2026-12-20; the limits in
*   brackets; tuning at both temperature ends, the others at the corner's own temperature):
*   tuning ss -40 / 105 C: f_low 2.030 / 2.098 GHz (<= 3), f_high 5.199 / 5.218 GHz (>= 5),
*     overlap 4.066 / 4.043 % (>= 3), fine gain 18.43 / 12.13 % (+-20), swing 101.0 / 99.2 %
*     (>= 90), duty 51.99 / 52.38 % (45-55)
*   tuning ff -40 / 105 C: f_low 2.796 / 2.881 GHz, f_high 7.158 / 7.199 GHz, overlap 4.085 /
*     3.977 %, fine gain -14.13 / -17.97 %, swing 101.1 / 100.8 %, duty 51.62 / 54.70 %: the
*     duty at 3.0 GHz at ff 105 C (vctrl 0.300 V, the most starved point) is 0.3 % inside its
*     limit, against 51.4 % at worst for the l=40n ring; the cause is not simulated apart (the
*     likely one: the stronger pull-up against the starved fall makes n0's edges less alike)
*   tuning tt -40 / 105 C: f_low 2.373 / 2.446 GHz, f_high 6.072 / 6.110 GHz, overlap 4.036 /
*     4.010 %, fine gain 1.03 / -2.89 %, swing 101.1 / 100.6 %, duty 51.78 / 53.22 %
*   fll: ss 44.94 MHz at the least of 3.0 and 5.0 GHz and both modes (>= 30; 4 GHz: 105.2 /
*     68.2 MHz low-noise / low-power), ff 146.4 MHz (4 GHz: 394.5 / 185.0 MHz), tt 96.22 MHz
*     (4 GHz: 219.5 / 117.1 MHz)
*   pushing: tt 0.1389 %/%, ss 0.1657 %/%, ff 0.1534 %/% (<= 0.2)
*   model (estimates from .noise and impulse sensitivity): jitter low-noise 2.745 / 3.266 ps
*     (<= 5), low-power 3.758 / 4.191 ps (<= 10) at tt / ss, against 2.75 / 3.26 and 3.89 /
*     4.14 ps for the l=40n ring; power 2.405 / 1.707 mW at tt
*   Every fll and tuning point started in both bias modes at tt, ss and ff. The
*     tuning bench named sweep points that still drifted by 0.20-0.77 % over their window (ff
*     -40 C: five of bands 5-7; ff 105 C: band 0 fine 0; ss 105 C: three of bands 3-4; ss -40 C:
*     none; tt: three at -40 C, six of bands 3-6 and the 3.0 GHz clock point at 105 C), none of
*     them a point of the 4 GHz band,
*     which the bench runs again when it drifts.
*
.subckt ring4 vdd vss en vctrl rband0 rband1 p0 p1 p2 p3 n0 n1 n2 n3
* stage 0
Nmpp0a p0 n3 up0 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmpp0b up0 n3 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmpn0 p0 n3 vs0 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmnp0a n0 p3 un0 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmnp0b un0 p3 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmnn0 n0 p3 vs0 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Ncp0 n0 p0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn0 p0 n0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf0 vs0 vctrl ven vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nb00 vs0 vctrl rb0 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb10 vs0 vctrl rb1 vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vs0 vs0 vss {cwire}
* stage 1
Nmpp1a p1 p0 up1 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmpp1b up1 p0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmpn1 p1 p0 vs1 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmnp1a n1 n0 un1 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmnp1b un1 n0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmnn1 n1 n0 vs1 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Ncp1 n1 p1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn1 p1 n1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf1 vs1 vctrl ven vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nb01 vs1 vctrl rb0 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb11 vs1 vctrl rb1 vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vs1 vs1 vss {cwire}
* stage 2
Nmpp2a p2 p1 up2 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmpp2b up2 p1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmpn2 p2 p1 vs2 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmnp2a n2 n1 un2 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmnp2b un2 n1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmnn2 n2 n1 vs2 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Ncp2 n2 p2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn2 p2 n2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf2 vs2 vctrl ven vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nb02 vs2 vctrl rb0 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb12 vs2 vctrl rb1 vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vs2 vs2 vss {cwire}
* stage 3
Nmpp3a p3 p2 up3 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmpp3b up3 p2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmpn3 p3 p2 vs3 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmnp3a n3 n2 un3 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nmnp3b un3 n2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Nmnn3 n3 n2 vs3 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Ncp3 n3 p3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncn3 p3 n3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nf3 vs3 vctrl ven vss nmos_rvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nb03 vs3 vctrl rb0 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb13 vs3 vctrl rb1 vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vs3 vs3 vss {cwire}
* band switches and enable
Ns0 rb0 rband0 ven vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cw_rb0 rb0 vss {cwire}
Ns1 rb1 rband1 ven vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Cw_rb1 rb1 vss {cwire}
Nen ven en vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Cw_ven ven vss {cwire}
* ring nodes: wire load and the ideal load capacitor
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
