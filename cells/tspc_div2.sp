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
*     its lp divider and the 2/3 chain; divides correctly from 2.0 to 7.4 GHz over all corners.
*
* Design history
*   - 11 devices without the input inverter: false lock at ff 105 C (see above). Now 13 devices,
*     one more than planned, for the restored clock.
*
.subckt tspc_div2 vdd vss clk q qb
Nip ck clk vdd vdd pmos_lvt l=20n nfin=2
Nin ck clk vss vss nmos_lvt l=20n nfin=2
Np1 x1 q vdd vdd pmos_lvt l=20n nfin=2
Np2 y1 ck x1 vdd pmos_lvt l=20n nfin=2
Nn1 y1 q vss vss nmos_lvt l=20n nfin=1
Np3 y2 ck vdd vdd pmos_lvt l=20n nfin=2
Nn2 y2 y1 x2 vss nmos_lvt l=20n nfin=2
Nn3 x2 ck vss vss nmos_rvt l=20n nfin=3
Np4 q y2 vdd vdd pmos_lvt l=20n nfin=4
Nn4 q ck x3 vss nmos_rvt l=20n nfin=5
Nn5 x3 y2 vss vss nmos_lvt l=20n nfin=4
Npo qb q vdd vdd pmos_lvt l=20n nfin=4
Nno qb q vss vss nmos_lvt l=20n nfin=4
Cw_ck ck vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
.ends
