* tspc_div2: true-single-phase-clock divide-by-2, fout/2 for the Csw switches and the 2/3 chain.
*   An inverter restores the ring's edge (ck = not clk), a 9-device TSPC flip-flop with its
*   output fed back as data toggles on each rising ck (each falling edge of clk), and an inverter
*   makes qb.
*
* Ports
*   vdd, vss   supply and ground
*   clk        ring phase p0 (rail to rail within 0.05 V in regulation)
*   q          fout/2 (the flip-flop's output node, dynamic while ck is low, driven on every edge)
*   qb         complement of q
*
* Sizes
*   input inverter lvt nfin 2/2: without it, at ff 105 C from a cold start, the starved ring's
*     300 ps falling edge with a 0.18 V low level let the flip-flop pass its clock through
*     (divide by 1) and the FLL locked at half frequency (1.378 GHz instead of 2.829 GHz).
*   stage 1 lvt nfin 2/1, stage 2 nfin 2, clocked NMOS nmos_rvt nfin 3 and 5 (less conduction on a
*     slow low level), output stage nfin 4 and qb inverter nfin 4: they drive csw_bank's TG mux,
*     its lp divider and the 2/3 chain. With the junctions the tuning bench, whose FLL runs on
*     this cell's phi, regulated every point from 2.035 GHz (ss -40 C) to 7.193 GHz (ff 105 C)
*     over tt, ss and ff at -40 and 105 C (`.ci/run` on a clean clone of 14e63d6, 2026-12-21,
*     schematic), and the divider bench counted N exactly at 2.7 and 5.5 GHz at tt, ss and ff;
*     a sweep of this cell alone over frequency was not run again after the junctions.
*   every gate l=20n (the kit's GATE.W.1).
*
* Junctions (every device; asej adej psej pdej, BSIM-CMG)
*   The project's one rule: a diffusion is nfin x 27 nm wide (the model card's fpitch), 34 nm
*   long at an unshared end and 17 nm on a node that two devices share; area = nfin * 27n * L,
*   perimeter = nfin * 27n + 2 * L. Here 17 nm on x1, x2 and x3 (the inside nodes of the three
*   series pairs), 34 nm on every other end (no merged diffusions are assumed). What they add
*   (delay deck of 2026-12-20, schematic: the divider bench's clock source and shaping inverters
*   at 5.5 GHz, cells/divider.sp at N = 16, phi loaded by 1.5 fF and phib by 0.5 fF): clk falling
*   edge to phi's crossing of vdd/2 22.5 / 30.4 / 17.1 ps without, 25.0 / 34.1 / 18.8 ps with them
*   at tt / ss 105 C / ff -40 C (10 to 12 % more); it still divided by 2 at 5.5 GHz at the three.
*   With them the tuning bench (signoff sim at tt, 2026-12-20; this cell loads p0) read the range
*   2.374 / 2.447 to 6.072 / 6.109 GHz at -40 / 105 C, every row met; ss and ff not run on them.
*
* Design history
*   - 11 devices without the input inverter: false lock at ff 105 C (see above). Now 13 devices,
*     one more than planned, for the restored clock.
*
.subckt tspc_div2 vdd vss clk q qb
Nip ck clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nin ck clk vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np1 x1 q vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Np2 y1 ck x1 vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn1 y1 q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np3 y2 ck vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn2 y2 y1 x2 vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn3 x2 ck vss vss nmos_rvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=1.49e-07 pdej=1.15e-07
Np4 q y2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn4 q ck x3 vss nmos_rvt l=20n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=1.69e-07 pdej=2.03e-07
Nn5 x3 y2 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Npo qb q vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nno qb q vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_ck ck vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
.ends
