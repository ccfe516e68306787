* bbpfd: flip-flop bang-bang phase-frequency detector.
*
* Two edge flip-flops (D=1, one for ref, one for fb) are reset together once both have fired
* (AND reset through a delay). A mutual-exclusion element decides which request came first, and
* a set-reset latch holds that decision until the next cycle's decision.
*   sgn = 1: the fb rising edge lags the ref rising edge (speed up); sgn = 0: it leads.
* sgn changes only at the decision and holds for the rest of the reference cycle; logic clocked by
* ref reads it at ref's falling edge. The decision comes 28-70 ps (tt), 42-98 ps (ss 105 C) and
* 19-49 ps (ff -40 C) after the later of the two rising edges, for errors of 10 down to 0.25 ps
* beyond the switching point (the offset bench's seed-free runs, 2026-12-20, schematic with
* junctions; the first cut gave 20-85 ps after the first rising edge).
*
* Ports
*   vdd vss   supply (0.70 V +-5 %) and ground
*   ref       reference clock, 250 MHz; its rising edge is compared
*   fb        divider output (the first 2/3 cell's modout); its rising edge is compared
*   sgn       decision, static CMOS output, held between decisions
*   sgnb      complement of sgn
*
* Topology (49 devices)
*   edge flip-flops: xa is precharged while ref is low (Np_xa) and cleared by rst (Nn_xa);
*     upb falls at the ref rising edge through Nn_ua1 (gate ref) and Nn_ua2 (gate xa), and is
*     pulled back high by rstb (Np_ua). The same for fb: xb, dnb. upb/dnb are active-low up/dn.
*   reset: r0 = NOR(upb, dnb) (= up AND dn); r1 = NOT r0 through a stack of 8 series pmos and
*     one of 3 series nmos (the reset delay); rst = NOT r1; rstb = NOT rst. rst clears the armed
*     nodes first, then rstb lifts upb/dnb.
*   mutex: ga = NOR(upb, gb, rst), gb = NOR(dnb, ga, rst): the first request wins; rst releases
*     both grants before upb/dnb rise, so the loser can never take the grant while the winner's
*     request is released first.
*   decision latch: sgnb = NOR(ga, sgn), sgn = NOR(gb, sgnb); a grant sets it, no grant holds it.
* The two halves are identical and identically loaded; only the reset NOR stacks upb above dnb.
*
* Sizes (every gate l=20n, the kit's GATE.W.1; rvt everywhere)
*   rvt everywhere: xa/xb and upb/dnb are dynamic nodes held for up to a reference period
*     (4 ns); rvt off current at ss 105 C is 0.5-1.6 nA for nfin=3, lvt 8x and slvt 50x more.
*   edge flip-flops nfin=2: the rising edges of ref and fb each see the same two gates
*     (Np_x, Nn_u1); smallest size used across the design; not swept.
*   Nn_r1/Nn_r2 nfin=1, Np_r1/Np_r2 nfin=2: the reset NOR only needs to start the reset.
*   Np_d1a..h (8 series pmos) and Nn_d1a..c (3 series nmos), nfin=1: the reset delay, in place
*     of one inverter at l=120n, which the kit's rule GATE.W.1 (every gate exactly 20 nm) does
*     not draw. The delay sets how long the mutex keeps its grant before rst releases it: the
*     nmos stack sets the time from the later request to rst, the pmos stack the end of the reset
*     pulse. Figures of the detector deck (design history 3; reset pulse = rst above vdd/2;
*     request = the later input pin crossing vdd/2), without junctions against l=120n:
*       pulse 59.3 / 82.5 / 43.7 ps at tt / ss 105 C / ff -40 C (l=120n: 57.8 / 82.8 / 40.1),
*       later request to rst 50.7 / 69.2 / 38.6 ps (l=120n: 49.5 / 68.0 / 37.0).
*     Rejected: a 6 + 6 stack, pulse 55.0 / 76.4 / 40.2 ps (short of l=120n at tt and ss: the
*     pmos stack, not the nmos one, sets the pulse's end); 7 + 4 and 8 + 4, 58.0 / 80.8 and
*     58.5 / 81.3 ps; 10 + 3, 59.8 / 83.2 ps, the pulse of 8 + 3 for two more devices; five
*     inverters of nfin=1 in place of one (10 devices), 57.1 / 79.7 / 41.6 ps. With l=20n the
*     pulse was 32.6 ps at tt (31 ps in history 1); l=60n (40 ps) failed. The 40-device count of
*     the first cut is left: 49 devices.
*   Np_d3/Nn_d3 nfin=3: rstb drives the two pull-ups of upb/dnb.
*   mutex pmos nfin=4, nmos nfin=1: the grant rises through three series pmos; with nfin=2 the
*     winning grant reached only 0.52 V before rst released it at a 2 ps error (tt); nfin=4
*     makes the grants rise fast enough for the latch to flip. Small nmos keep the loser's
*     pull-down from slowing the winner.
*   decision latch pmos nfin=2 (two in series), nmos nfin=1: drives the logic input (a bridge,
*     stood in by 0.3 fF) only.
*
* Junctions (every device; asej adej psej pdej, BSIM-CMG)
*   The project's one rule: a diffusion is nfin x 27 nm wide (the model card's fpitch), 34 nm
*   long at an unshared end and 17 nm on a node that two devices share; area = nfin * 27n * L,
*   perimeter = nfin * 27n + 2 * L. Here 17 nm on the inside nodes of the series stacks (nodes
*   that only two diffusions touch: ua, ub, r0p, dp1..dp7, dn1, dn2, ma1, ma2, mb1, mb2, sa1,
*   sb1), 34 nm on every other end (no merged diffusions are assumed). What they add (detector
*   deck, tt / ss 105 C / ff -40 C): reset pulse 59.3 / 82.5 / 43.7 ps without, 68.3 / 96.0 /
*   49.4 ps with; later request to rst 50.7 / 69.2 / 38.6 without, 59.7 / 82.4 / 44.5 ps with
*   (the l=120n cell with junctions: pulse 68.6 / 99.6 / 46.9, request to rst 58.7 / 82.1 /
*   42.9 ps). Every node of the cell is slower, not only the delay.
*
* Design history (ngspice 45, BSIM-CMG; bench: ref and fb from PWL sources behind 200 ohm and two
*   inverters each, one cycle per phase error, sgn read 2 ns after each ref rising edge)
*   1. First cut (reset delay l=20n, mutex pmos nfin=2): +-5, +-20, +-100 ps right, but +-2, +-1
*      and +-0.5 ps kept the previous decision (tt). Cause: the mutex had 20-25 ps from the
*      later request to rst; the winning grant reached 0.52 V, sgnb fell to 0.27 V and recovered.
*   2. Reset delay l=120n and mutex pmos nfin=4: +-2, +-5, +-20, +-100 ps right at tt, ss 105 C
*      and ff -40 C, each approached from the opposite decision. At +-1 ps, ff is right both ways;
*      tt and ss are right at +1 ps but keep 1 at -1 ps, so the switching point lies between
*      -2 and -1 ps there (offset of 1-2 ps toward "lags", or a hysteresis of that size from
*      the held latch state; not separated yet). Frequency error: fb period 4.4 ns gives sgn=1
*      in 10 of 10 reference cycles, 3.6 ns gives sgn=0 in 9 of 10, at tt, ss and ff.
*   3. Reset delay redrawn with 20 nm gates only (8 + 3 series stacks) and junctions on every
*      device (2026-12-20, schematic; detector deck: ref and fb each from a PWL source with 30 ps
*      edges behind 200 ohm and two inverters, nfin 2 and 3; 1 ns cycles, each small error
*      approached from a 30 ps error of the opposite sign, sgn read 500 ps after the edges):
*      +-2 and +-5 ps right at tt, ss 105 C and ff -40 C, as with l=120n; +1 ps keeps the
*      previous 0 at tt and ss and is right at ff, as with l=120n; -1 ps is right at tt and ff,
*      and at ss keeps the previous 1 with l=120n and with the stack and junctions (right with
*      the stack without junctions).
*      The offset bench (signoff sim, 2026-12-20, 30 seeds of 15 mV) on this cell: 3 sigma
*      3.57 ps at tt (3.36 ps with l=120n and no junctions, the same bench that day), mean
*      5.89 ps (5.36), seed-free window 0.94 ps (1.13); at ss 4.79 ps, mean 5.43 ps, window
*      1.22 ps (4.11 ps at ss in the CI run of 680a50a, before); at ff 2.96 ps, mean 5.88 ps,
*      window 0.84 ps. Every one within the 8 ps limit.
.subckt bbpfd vdd vss ref fb sgn sgnb
* ref edge flip-flop (D=1, dynamic): xa armed while ref is low, upb falls at the ref rising edge
Np_xa xa ref vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn_xa xa rst vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn_ua1 upb ref ua vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn_ua2 ua xa vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Np_ua upb rstb vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* fb edge flip-flop, the same
Np_xb xb fb vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn_xb xb rst vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn_ub1 dnb fb ub vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn_ub2 ub xb vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Np_ub dnb rstb vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* reset: AND of up and dn (NOR of their active-low nodes); rst after two inverters, rstb after three
* the first inverter (r0 -> r1) is the reset delay: 8 series pmos, 3 series nmos, every gate 20 nm
Np_r1 r0p upb vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Np_r2 r0 dnb r0p vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn_r1 r0 upb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn_r2 r0 dnb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np_d1a dp1 r0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=6.1e-08
Np_d1b dp2 r0 dp1 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=6.1e-08 pdej=6.1e-08
Np_d1c dp3 r0 dp2 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=6.1e-08 pdej=6.1e-08
Np_d1d dp4 r0 dp3 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=6.1e-08 pdej=6.1e-08
Np_d1e dp5 r0 dp4 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=6.1e-08 pdej=6.1e-08
Np_d1f dp6 r0 dp5 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=6.1e-08 pdej=6.1e-08
Np_d1g dp7 r0 dp6 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=6.1e-08 pdej=6.1e-08
Np_d1h r1 r0 dp7 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=9.5e-08
Nn_d1a r1 r0 dn1 vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=6.1e-08 pdej=9.5e-08
Nn_d1b dn1 r0 dn2 vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=6.1e-08 pdej=6.1e-08
Nn_d1c dn2 r0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=6.1e-08
Np_d2 rst r1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn_d2 rst r1 vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np_d3 rstb rst vdd vdd pmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn_d3 rstb rst vss vss nmos_rvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
* mutex: ga = NOR(upb, gb, rst), gb = NOR(dnb, ga, rst)
Np_ma1 ma1 rst vdd vdd pmos_rvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Np_ma2 ma2 gb ma1 vdd pmos_rvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.42e-07 pdej=1.42e-07
Np_ma3 ga upb ma2 vdd pmos_rvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nn_ma1 ga upb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn_ma2 ga gb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn_ma3 ga rst vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np_mb1 mb1 rst vdd vdd pmos_rvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.42e-07
Np_mb2 mb2 ga mb1 vdd pmos_rvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.42e-07 pdej=1.42e-07
Np_mb3 gb dnb mb2 vdd pmos_rvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=1.76e-07
Nn_mb1 gb dnb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn_mb2 gb ga vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn_mb3 gb rst vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* decision latch: sgnb = NOR(ga, sgn), sgn = NOR(gb, sgnb)
Np_sa1 sa1 sgn vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Np_sa2 sgnb ga sa1 vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn_sa1 sgnb ga vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn_sa2 sgnb sgn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np_sb1 sb1 sgnb vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=8.8e-08
Np_sb2 sgn gb sb1 vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=8.8e-08 pdej=1.22e-07
Nn_sb1 sgn gb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn_sb2 sgn sgnb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cw_xa xa vss {cwire}
Cw_ua ua vss {cwire}
Cw_upb upb vss {cwire}
Cw_xb xb vss {cwire}
Cw_ub ub vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_r0p r0p vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_dp1 dp1 vss {cwire}
Cw_dp2 dp2 vss {cwire}
Cw_dp3 dp3 vss {cwire}
Cw_dp4 dp4 vss {cwire}
Cw_dp5 dp5 vss {cwire}
Cw_dp6 dp6 vss {cwire}
Cw_dp7 dp7 vss {cwire}
Cw_dn1 dn1 vss {cwire}
Cw_dn2 dn2 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_ma1 ma1 vss {cwire}
Cw_ma2 ma2 vss {cwire}
Cw_ga ga vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_mb2 mb2 vss {cwire}
Cw_gb gb vss {cwire}
Cw_sa1 sa1 vss {cwire}
Cw_sb1 sb1 vss {cwire}
.ends bbpfd
