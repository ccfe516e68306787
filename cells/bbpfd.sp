* bbpfd: flip-flop bang-bang phase-frequency detector.
*
* Two edge flip-flops (D=1, one for ref, one for fb) are reset together once both have fired
* (AND reset through a delay). A mutual-exclusion element decides which request came first, and
* a set-reset latch holds that decision until the next cycle's decision.
*   sgn = 1: the fb rising edge lags the ref rising edge (speed up); sgn = 0: it leads.
* sgn changes only at the decision, 20-85 ps after the first rising edge of the cycle, and holds
* for the rest of the reference cycle; logic clocked by ref reads it at ref's falling edge.
*
* Ports
*   vdd vss   supply (0.70 V +-5 %) and ground
*   ref       reference clock, 250 MHz; its rising edge is compared
*   fb        divider output (the first 2/3 cell's modout); its rising edge is compared
*   sgn       decision, static CMOS output, held between decisions
*   sgnb      complement of sgn
*
* Topology (40 devices)
*   edge flip-flops: xa is precharged while ref is low (Np_xa) and cleared by rst (Nn_xa);
*     upb falls at the ref rising edge through Nn_ua1 (gate ref) and Nn_ua2 (gate xa), and is
*     pulled back high by rstb (Np_ua). The same for fb: xb, dnb. upb/dnb are active-low up/dn.
*   reset: r0 = NOR(upb, dnb) (= up AND dn); r1 = NOT r0 (long-channel, the reset delay);
*     rst = NOT r1; rstb = NOT rst. rst clears the armed nodes first, then rstb lifts upb/dnb.
*   mutex: ga = NOR(upb, gb, rst), gb = NOR(dnb, ga, rst): the first request wins; rst releases
*     both grants before upb/dnb rise, so the loser can never take the grant while the winner's
*     request is released first.
*   decision latch: sgnb = NOR(ga, sgn), sgn = NOR(gb, sgnb); a grant sets it, no grant holds it.
* The two halves are identical and identically loaded; only the reset NOR stacks upb above dnb.
*
* Sizes (l=20n and rvt unless stated)
*   rvt everywhere: xa/xb and upb/dnb are dynamic nodes held for up to a reference period
*     (4 ns); rvt off current at ss 105 C is 0.5-1.6 nA for nfin=3, lvt 8x and slvt 50x more.
*   edge flip-flops nfin=2: the rising edges of ref and fb each see the same two gates
*     (Np_x, Nn_u1); smallest size used across the design; not swept.
*   Nn_r1/Nn_r2 nfin=1, Np_r1/Np_r2 nfin=2: the reset NOR only needs to start the reset.
*   Np_d1/Nn_d1 l=120n nfin=1: the reset delay. It sets how long the mutex keeps its grant
*     before rst releases it. With l=20n the reset pulse was 31 ps (tt) and +-2 ps errors left sgn
*     at its previous value; l=60n (40 ps) still failed; l=120n gives 58 ps at tt, 83 ps at ss
*     105 C, 40 ps at ff -40 C and resolves +-2 ps at all three. Two more inverters were the
*     rejected alternative (4 devices over the 40-device budget).
*   Np_d3/Nn_d3 nfin=3: rstb drives the two pull-ups of upb/dnb.
*   mutex pmos nfin=4, nmos nfin=1: the grant rises through three series pmos; with nfin=2 the
*     winning grant reached only 0.52 V before rst released it at a 2 ps error (tt); nfin=4
*     makes the grants rise fast enough for the latch to flip. Small nmos keep the loser's
*     pull-down from slowing the winner.
*   decision latch pmos nfin=2 (two in series), nmos nfin=1: drives the logic input (a bridge,
*     stood in by 0.3 fF) only.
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
.subckt bbpfd vdd vss ref fb sgn sgnb
* ref edge flip-flop (D=1, dynamic): xa armed while ref is low, upb falls at the ref rising edge
Np_xa xa ref vdd vdd pmos_rvt l=20n nfin=2
Nn_xa xa rst vss vss nmos_rvt l=20n nfin=2
Nn_ua1 upb ref ua vss nmos_rvt l=20n nfin=2
Nn_ua2 ua xa vss vss nmos_rvt l=20n nfin=2
Np_ua upb rstb vdd vdd pmos_rvt l=20n nfin=2
* fb edge flip-flop, the same
Np_xb xb fb vdd vdd pmos_rvt l=20n nfin=2
Nn_xb xb rst vss vss nmos_rvt l=20n nfin=2
Nn_ub1 dnb fb ub vss nmos_rvt l=20n nfin=2
Nn_ub2 ub xb vss vss nmos_rvt l=20n nfin=2
Np_ub dnb rstb vdd vdd pmos_rvt l=20n nfin=2
* reset: AND of up and dn (NOR of their active-low nodes); rst after two inverters, rstb after three
Np_r1 r0p upb vdd vdd pmos_rvt l=20n nfin=2
Np_r2 r0 dnb r0p vdd pmos_rvt l=20n nfin=2
Nn_r1 r0 upb vss vss nmos_rvt l=20n nfin=1
Nn_r2 r0 dnb vss vss nmos_rvt l=20n nfin=1
Np_d1 r1 r0 vdd vdd pmos_rvt l=120n nfin=1
Nn_d1 r1 r0 vss vss nmos_rvt l=120n nfin=1
Np_d2 rst r1 vdd vdd pmos_rvt l=20n nfin=2
Nn_d2 rst r1 vss vss nmos_rvt l=20n nfin=2
Np_d3 rstb rst vdd vdd pmos_rvt l=20n nfin=3
Nn_d3 rstb rst vss vss nmos_rvt l=20n nfin=3
* mutex: ga = NOR(upb, gb, rst), gb = NOR(dnb, ga, rst)
Np_ma1 ma1 rst vdd vdd pmos_rvt l=20n nfin=4
Np_ma2 ma2 gb ma1 vdd pmos_rvt l=20n nfin=4
Np_ma3 ga upb ma2 vdd pmos_rvt l=20n nfin=4
Nn_ma1 ga upb vss vss nmos_rvt l=20n nfin=1
Nn_ma2 ga gb vss vss nmos_rvt l=20n nfin=1
Nn_ma3 ga rst vss vss nmos_rvt l=20n nfin=1
Np_mb1 mb1 rst vdd vdd pmos_rvt l=20n nfin=4
Np_mb2 mb2 ga mb1 vdd pmos_rvt l=20n nfin=4
Np_mb3 gb dnb mb2 vdd pmos_rvt l=20n nfin=4
Nn_mb1 gb dnb vss vss nmos_rvt l=20n nfin=1
Nn_mb2 gb ga vss vss nmos_rvt l=20n nfin=1
Nn_mb3 gb rst vss vss nmos_rvt l=20n nfin=1
* decision latch: sgnb = NOR(ga, sgn), sgn = NOR(gb, sgnb)
Np_sa1 sa1 sgn vdd vdd pmos_rvt l=20n nfin=2
Np_sa2 sgnb ga sa1 vdd pmos_rvt l=20n nfin=2
Nn_sa1 sgnb ga vss vss nmos_rvt l=20n nfin=1
Nn_sa2 sgnb sgn vss vss nmos_rvt l=20n nfin=1
Np_sb1 sb1 sgnb vdd vdd pmos_rvt l=20n nfin=2
Np_sb2 sgn gb sb1 vdd pmos_rvt l=20n nfin=2
Nn_sb1 sgn gb vss vss nmos_rvt l=20n nfin=1
Nn_sb2 sgn sgnb vss vss nmos_rvt l=20n nfin=1
Cw_xa xa vss {cwire}
Cw_ua ua vss {cwire}
Cw_upb upb vss {cwire}
Cw_xb xb vss {cwire}
Cw_ub ub vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_r0p r0p vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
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
