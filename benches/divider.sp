* divider: every ratio N = 12..20 of the feedback divider, counted edge by edge at 2.7 and 5.5 GHz
*
* The divider (cells/divider.sp: tspc_div2 and three div23_cell) driven and loaded as in the top
* (cells/oscsampclk_analog.sp), one transient for each ratio and input frequency. This is the
* deck template of benches/divider.py, which fills its @...@ fields (the corner's header and
* cells, the project's root, the input frequency, the ratio code, the stop time and the data
* file), one deck and one ngspice run for each ratio and frequency. The control section writes
* the divider's clock pin and fb to div_n<N>_f<frequency>.txt in the run folder;
* benches/divider_count.py counts the input's rising edges between consecutive rising edges of
* fb.
*
* Clock: a sine source (rail to rail) shaped by two inverters, the second of the ring's stage size
*   (as cells/ring5.sp's stage: lvt, a pull-up stack of two l=20n nfin=4, a pull-down l=20n
*   nfin=3, junctions by the cells' rule, with the ring's 0.5 fF node capacitance): the divider's
*   clk pin sees a transistor stage as its source impedance and real edges, as from the ring. The edges are
*   sharper than the starved ring's; tspc_div2's own input inverter restores the ring's slower
*   edge in the top. The sine comes through 200 ohm (a driver's output resistance, as the loop
*   bench drives its reference) onto the first gate and its wire load. With reltol 1e-3 a 200 ohm
*   source resistor once changed nothing but the node that ngspice named when it stopped
*   (docs/failures); the bench has run at reltol 1e-4 since.
* Loads: equivalent gate loads, not the cells themselves. q/qb (phi/phib in the top) carry the
*   gates that csw_bank puts on them in the low-noise mode (lp = 0): phi through the on
*   transmission gate to ck, which drives the ck inverter and the p2 NOR input, and the ck
*   inverter's output ckb the p1 NOR input (each NOR input stood in by an inverter); phib the gates
*   of the lp divider. fb carries the gates of bbpfd's fb flip-flop. The whole csw_bank (with its
*   2560-fin switch) and bbpfd were simulated first: 6 ms of one core a time point against about
*   3 ms with these loads (210 points an input cycle at a 5 ps step), far over the bench's budget.
* Start: every node from 0 V but the supply (uic). The first fb edge is a glitch as the nodes
*   settle (within the first input cycle), the second comes 3.7 to 5.9 input cycles after the
*   start, and the period after it is either short or already N (tt and ss, all ratios), so the
*   third edge comes at most N + 6 input cycles after the start. With every wire load doubled
*   (make wires2x) at 5.5 GHz the glitch came at 0.7 to 0.8 input cycles and the next edge 9.9
*   to 18.1 cycles in (tt, ss and ff, by the ratio), then every period was N (docs/failures).
*   A run lasts 4 N + 7 input cycles, and one that counts fewer than three intervals (there, with
*   the doubled wire loads at 5.5 GHz) is run again for 5 N + 7; at 2.7 GHz the doubled loads did not
*   delay the start (runs of 4 N + 7 counted every ratio exact at 2.7 GHz at tt, ss and ff with
*   them); benches/divider.py sets the run lengths. benches/divider_count.py leaves out the first
*   two fb edges and counts the intervals after them (three at least).
*
* Ratio codes (cells/divider.sp): N  nsel3 nsel2 nsel1 nsel0
*                                  12    1     0     1     0
*                                  14    1     0     1     1
*                                  16    0     0     0     0
*                                  18    0     0     0     1
*                                  20    0     0     1     0
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/divider.sp"
* chgtol 0.1 fC (the small dynamic nodes carry about a fC), as the loop deck; reltol 1e-4 and a
* 10 ps largest step: with reltol 1e-3 (trapezoidal or gear, 3 to 20 ps steps) or 3e-4, runs at ff
* and tt stopped on "timestep too small" at the clock's shaping inverters (docs/failures)
.options chgtol=1e-16 reltol=1e-4
* the input frequency and the ratio code of this run (benches/divider.py)
.param fin=@FIN@ ns0=@NS0@ ns1=@NS1@ ns2=@NS2@ ns3=@NS3@
Vdd vdd 0 {vdd}
* clock source and its shaping stages
Vclk clks 0 sin({vdd/2} {vdd/2} {fin})
Rclk clks clki 200
Cw_clki clki 0 {cwire}
Npd1 clkm clki vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
Nnd1 clkm clki 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
Npd2a clk clkm pd2 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=142e-9 pdej=176e-9
Npd2b pd2 clkm vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=176e-9 pdej=142e-9
Cw_pd2 pd2 0 {cwire}
Nnd2 clk clkm 0 0 nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=149e-9 pdej=149e-9
Cring clk 0 {0.5f*cfac}
Cw_clkm clkm 0 {cwire}
Cw_clk clk 0 {cwire}
* ratio straps
Vn0 n0 0 {ns0*vdd}
Vn1 n1 0 {ns1*vdd}
Vn2 n2 0 {ns2*vdd}
Vn3 n3 0 {ns3*vdd}
* the block
Xdiv vdd 0 clk n0 n1 n2 n3 phi phib fb divider
Cw_phi phi 0 {cwire}
Cw_phib phib 0 {cwire}
Cw_fb fb 0 {cwire}
* phi/phib load: the gates that csw_bank puts on them (cells/csw_bank.sp, lp = 0). phi passes the
* on transmission gate (nfin 4 + 4) to ck, whose gates are the ck inverter (nfin 4/4) and the p2
* NOR input (n 6, p 14); that inverter's output ckb carries the p1 NOR input (n 6, p 14); phib
* clocks the lp divider (gates p 1 + 1, n 1 + 2)
Ntgn ck vdd phi 0 nmos_lvt l=20n nfin=4
Ntgp ck 0 phi vdd pmos_lvt l=20n nfin=4
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=4
Nckn ckb ck 0 0 nmos_lvt l=20n nfin=4
Nnorp p2 ck vdd vdd pmos_lvt l=20n nfin=14
Nnorn p2 ck 0 0 nmos_lvt l=20n nfin=6
Nnor1p p1 ckb vdd vdd pmos_lvt l=20n nfin=14
Nnor1n p1 ckb 0 0 nmos_lvt l=20n nfin=6
Nlpp q4x phib vdd vdd pmos_lvt l=20n nfin=2
Nlpn q4x phib 0 0 nmos_lvt l=20n nfin=3
Cw_ck ck 0 {cwire}
Cw_ckb ckb 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_q4x q4x 0 {cwire}
* fb load: the gates of bbpfd's fb edge flip-flop (Np_xb, Nn_ub1, nfin 2 each)
Nfbp xb fb vdd vdd pmos_rvt l=20n nfin=2
Nfbn xb fb 0 0 nmos_rvt l=20n nfin=2
Cw_xb xb 0 {cwire}
.control
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 10p uic
let stop = 0 * time + @TSTOP@
wrdata @DATA@ v(clk) v(fb) stop
quit
.endc
.end
