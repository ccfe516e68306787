* div23_cell: one extended-range 2/3 divider cell (the modular 2/3 cell of Vaucher et al., "A family
* of low-power truly modular programmable dividers in standard 0.35-um CMOS technology", its
* prescaler logic and end-of-cycle logic), built from two true-single-phase (TSPC) flip-flops.
*
* It divides fin by 2; once in each modin cycle, when p=1, it divides by 3 (swallows one fin
* period). modout is one fin period wide, once per modin cycle, and goes to the previous cell's
* modin; fo clocks the next cell. ext=1 forces the modulus input active (modin OR ext): the cell
* then behaves as the last cell of the chain and the chain's range extends downward.
*
* Ports
*   vdd vss   supply (0.70 V +-5 %) and ground
*   fin       input clock (the previous cell's fo, or the TSPC divide-by-2 for the first cell)
*   modin     modulus input from the next cell's modout, active high (tie to vdd in the last cell)
*   p         program bit: 1 = divide by 3 once per modin cycle, 0 = always divide by 2 (static)
*   ext       1 = treat modin as active (range extension), static
*   fo        output clock, fin/2 or fin/3; high for exactly one fin period, then low 1 or 2
*   modout    modulus output to the previous cell, active high, one fin period wide
*
* Topology (all state changes at the fin rising edge; each flip-flop is the 9-device TSPC
* flip-flop whose first stage is a complex gate):
*   FF1 (prescaler):    fo'  = NOR(fo, modout AND p)      x1 -> y1 -> fo
*   FF2 (end of cycle): mob' = NAND(modin OR ext, fo)     x2 -> y2 -> mob
*   modout = NOT mob (static inverter; it also drives FF1's hold input)
* Division: fo = 1,0 repeats (/2); when modout is high during an fo=0 period and p=1, FF1 holds
* fo=0 one more period (/3). modout rises one fin period after fo rises, if modin was high.
* Two economies keep the cell at 26 devices:
*   - FF2's first stage has no modin/ext pull-up. x2 is precharged while fo=0 (fin low) and is
*     discharged, during the fo=1 period, through modin|ext, fo and y1 in series. y1 is FF1's
*     precharged node, low only while fin is high in the fo=1 period, so the series path is shut
*     exactly while the next cell's modout may still be falling (it falls after fo rises); a
*     static pull-up on modin would otherwise be needed to undo that overlap.
*   - the n-type foot device of the two second stages (y1, y2) is shared (node c); both
*     second stages precharge high together, so the shared foot adds no sneak path.
*
* Sizes (l=20n everywhere; rvt everywhere)
*   rvt, not lvt/slvt: x1, x2, y1, y2, fo and mob are dynamic; in the last cell at 2.7 GHz fout
*     fin stays high ~0.75 ns and low up to ~1.5 ns. Off current per nfin=3 device at ss 105 C
*     (0.665 V) measured here: rvt n 0.50 nA / p 1.6 nA, lvt n 3.9 nA, slvt n 25 nA; on ~0.5 fF
*     the rvt droop is ~3 mV/ns. lvt/slvt were rejected for that droop; rvt still meets 2.75 GHz
*     at cell0's fin with margin (clk-to-fb 43 ps at ss 105 C against a 364 ps fin period).
*   nfin=2 for the logic and first/second stages: the smallest size that met every ratio at
*     ss 105 C and 5.5 GHz fout; not swept further in this first cut.
*   Nn2c nfin=3 (shared foot): carries both second stages' discharge at once.
*   Np3/Nn3a/Nn3b nfin=3 (fo driver): fo loads the next cell's eight clock gates and four gates of
*     this cell; nfin=2 was not tried.
*   Np7/Nn7 nfin=3 (modout inverter): drives this cell's hold gate, the previous cell's FF2 and,
*     in cell0, the detector's fb input.
*   Nn1b (gate p) sits next to x1 and Nn1c (gate modout) next to vss: see history.
*
* Junctions (every device; asej adej psej pdej, BSIM-CMG)
*   The project's one rule: a diffusion is nfin x 27 nm wide (the model card's fpitch), 34 nm
*   long at an unshared end and 17 nm on a node that two devices share; area = nfin * 27n * L,
*   perimeter = nfin * 27n + 2 * L. Here 17 nm on a2, b1, d1, e1, f2 and h1 (the inside nodes of
*   series pairs, which only two diffusions touch), 34 nm on every other end, a1, c and f1 too
*   (three diffusions each; no merged diffusions are assumed). What they add (delay deck of
*   2026-12-20, schematic: the divider bench's clock source and shaping inverters at 5.5 GHz,
*   cells/divider.sp at N = 16): cell0's fin rising edge to its modout (fb) rising edge
*   16.4 / 22.1 / 12.2 ps without, 19.2 / 26.3 / 14.2 ps with them at tt / ss 105 C / ff -40 C.
*   With them the divider bench (signoff sim, 2026-12-20) counted 0 wrong ratios at tt, ss and
*   ff.
*
* Design history (ngspice 45, BSIM-CMG, divider deck: TSPC divide-by-2 + three cells, 0.15 fF on
*   every local net, clock through 200 ohm and two inverters)
*   1. First cut with the hold stack ordered x1 - N(modout) - N(p) - vss: at ss 105 C and 5.5 GHz
*      the ratios 16, 18 and 20 gave periods alternating 16/8, 18/10 and 20/12 clk cycles. In the
*      last cell (p=0) modout rises right after fin rises, and the gate-drain capacitance of
*      N(modout) kicked the floating x1 from 0 to 0.25 V; with fin high for 727 ps, N(x1) at
*      Vgs=0.25 V discharged y1 from 0.66 V to 0.32 V and fo rose half-way (0.55 V), giving a
*      spurious modout. Fix: N(p) (static gate) next to x1; x1 then stays at -0.03 V.
*   2. After the fix every ratio 12..20 divides exactly at 2.7 and 5.5 GHz fout at tt, ss 105 C,
*      ss -40 C, ff -40 C and ff 105 C (50 runs, 6 output periods each, counted edge by edge).
*      clk-to-fb 42-43 ps (ss 105 C), 37 ps (ss -40 C), 32 ps (tt), 28 ps (ff 105 C), 24 ps (ff).
*      FF2's mob dips to ~0.45 V at fin rising edges while it holds 1 (the known TSPC output
*      glitch); modout rises no more than 0.05 V from it.
*   3. Junction geometry on every device (2026-12-20, schematic): see Junctions. The first cut's
*      hold-stack order (x1 - N(modout) - N(p) - vss, kept as a planted fault) still divided
*      wrongly in the divider bench at ss (16, 18 and 20 at 2.7 GHz: periods alternating 8/16,
*      10/18 and 12/20) but no longer at tt (every ratio exact), where it failed at 2.7 GHz
*      without junctions (the added diffusion on x1 may divide the kick; not examined).
.subckt div23_cell vdd vss fin modin p ext fo modout
* FF1 first stage: x1 = NOR(fo, modout & p) while fin is low
Np1a a1 modout vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np1b a1 p vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np1c a2 fo a1 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Np1d x1 fin a2 vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn1a x1 fo vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn1b x1 p b1 vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn1c b1 modout vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
* FF1 second stage (precharged while fin is low) and output stage
Np2 y1 fin vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn2a y1 x1 c vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn2c c fin vss vss nmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Np3 fo y1 vdd vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn3a fo fin d1 vss nmos_rvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.15e-07 pdej=1.49e-07
Nn3b d1 y1 vss vss nmos_rvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=1.49e-07 pdej=1.15e-07
* FF2 first stage: x2 = NAND(modin | ext, fo), precharged while fo=0, evaluated while y1=1
Np4a e1 fo vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Np4b x2 fin e1 vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn4a x2 modin f1 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn4b x2 ext f1 vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn4c f1 fo f2 vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn4d f2 y1 vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
* FF2 second stage (shares the foot Nn2c) and output stage
Np5 y2 fin vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn5a y2 x2 c vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np6 mob y2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn6a mob fin h1 vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn6b h1 y2 vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
* modout driver
Np7 modout mob vdd vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn7 modout mob vss vss nmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
* wire loads of the local nets
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_c c vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_mob mob vss {cwire}
Cw_h1 h1 vss {cwire}
.ends div23_cell
