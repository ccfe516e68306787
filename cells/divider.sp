* divider: the feedback divider, N = 2*R = 12, 14, 16, 18, 20 (level above the leaf cells; it
* instantiates tspc_div2 and three div23_cell and adds only the wire loads of its own nets).
*
* Ports
*   vdd vss      supply and ground
*   clk          DCO output fout (2.7 to 5.5 GHz divides exactly)
*   n0 n1 n2 n3  ratio code, static (0 or vdd)
*   q qb         fout/2 from the TSPC divide-by-2 (to the Csw switches; q also clocks cell0)
*   fb           cell0's modout: one pulse per output period, one fin0 period (two fout
*                periods) wide; its rising edge goes to the detector
*
* Chain: clk -> tspc_div2 -> q -> cell0.fin; cell0.fo -> cell1.fin -> cell1.fo -> cell2.fin.
*   modout of cell2 -> modin of cell1 (net m2), modout of cell1 -> modin of cell0 (net m1).
*   cell2.modin = vdd (last cell), cell2.ext = vss (not needed: its modin is already active),
*   cell1.ext = n3, cell0.ext = vss; p of cells 0, 1, 2 = n0, n1, n2.
* Chain ratio R = 8 + 4*n2 + 2*n1 + n0 with n3=0; R = 4 + 2*n1 + n0 with n3=1 (cell1 then acts
* as the last cell and cell2 runs idle). N = 2*R:
*   N   n3 n2 n1 n0
*   12   1  0  1  0
*   14   1  0  1  1
*   16   0  0  0  0
*   18   0  0  0  1
*   20   0  0  1  0
* fb is taken from cell0's modout, not from a later cell: it is retimed by cell0's end-of-cycle
* flip-flop at a fin0 edge, so its edge carries the delay and jitter of the TSPC stage and one
* cell only (clk rising to fb rising 32 ps at tt, 42-43 ps at ss 105 C, 24 ps at ff -40 C),
* not the ripple delay of the chain. The modout inverter of cell0 (nfin=3) drives the detector's
* fb input (two nfin=2 gates) directly; no buffer is added.
*
* Start: no bench sets a start state on the divider's nodes; they start at 0 V with the run
*   (uic). The divider bench (benches/divider.sp, every node from 0 V but the supply) finds the
*   first fb edge a glitch within the first input cycle, the second 3.7 to 5.9 input cycles
*   after the start and every period N from the third edge on, at most N + 6 input cycles in
*   (tt and ss, all ratios; that deck's header has the doubled-wire figures). A start state with
*   the TSPC's stage-1 and stage-2 nodes high was measured on an early work copy of tspc_div2
*   (first fb edge after the 15th clk rising edge, N = 16, tt, 5.5 GHz) and is not used.
.subckt divider vdd vss clk n0 n1 n2 n3 q qb fb
Xd2 vdd vss clk q qb tspc_div2
Xc0 vdd vss q m1 n0 vss f1 fb div23_cell
Xc1 vdd vss f1 m2 n1 n3 f2 m1 div23_cell
Xc2 vdd vss f2 vdd n2 vss f3 m2 div23_cell
Cw_f1 f1 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
.ends divider
