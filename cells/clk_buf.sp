* clk_buf: the ADC clock from the crossing of the ring's complementary pair n0/p0, into the ADC
*   clock load (20 fF, placed above). Two equal chains of three inverters, chain A on n0 and chain
*   B on p0, each with an AC-coupled self-biased input inverter; weak cross-coupled inverters
*   between the chains after their first and second inverters; the output from chain A, chain B
*   ending in an equal output inverter that drives nothing but its wire. Three inversions: out
*   is the complement of in (n0), in phase with p0, as before.
*
* Ports (a second input, inb, beyond the blocks list as built, where clk_buf took n0 alone: every
*   deck and cell that places clk_buf gives it n0 and p0)
*   vdd, vss   supply and ground
*   in         ring phase n0 (chain A, whose output is out)
*   inb        ring phase p0, the complement of n0 (chain B); p0 also clocks tspc_div2
*   out        to the 20 fF ADC clock load
*
* Why the duty is near 50 % (the design idea)
*   ring5's n0 has a starved fall (the footer) and an unstarved rise (the pull-up stack), so its
*   high and low times at a fixed level differ, the more where the ring is most starved (low
*   frequency, hot, ff). The old single-ended buffer on n0
*   (design history) read 51.9 to 54.3 % at the tuning bench. n0 at half the supply reads 50.6 to
*   74.1 % high in the scratch runs below (74.1 % at ff 105 C, 2.88 GHz). By the symmetry of the
*   pseudo-differential stage (the p and n rings are the same circuit) p0 is n0 half a period
*   later when both sides carry equal loads: p0 rising with n0 falling has the shape of n0 rising
*   with p0 falling. Chain A's first inverter then gives a wave of duty D and chain B's the same
*   wave half a period later, so B's complement has duty 1 - D and its edges lie symmetrically
*   about A's: the midpoints of A's and B's complement's edges are half a period apart whatever D
*   is. A weak inverter from each chain's node to the other's pulls each edge toward that
*   midpoint, the error scaled by about (G - g)/(G + g) a coupled stage (G the chain inverter's
*   drive, g the cross inverter's: about 1/3 with g = G/2, two stages about 1/9; a first-order
*   estimate, not a measured figure). What is left
*   is what comes after the last coupled node (the output inverter's own rise against fall) and
*   any difference between the chains.
*
* Loads on the ring (kept balanced): p0 carries tspc_div2's input inverter (nfin 2/2) and chain
*   B's input; n0 carries chain A's input and a replica of tspc_div2's input inverter (Npdn/Nndn,
*   nfin 2/2, its output dno on a wire load only), so the two sides of stage 0 carry the same
*   gates. Without the replica (the same scratch decks, ff 105 C, ss 105 C and tt -40 C at 3.0
*   and 5.0 GHz) the two chains' duties after the first inverter differed by up to 0.97 points
*   (0.34 with it, over 24 points) and the output read 49.45 to 49.98 % (49.78 to 50.29 % with it
*   at the same six points): met either way, but the chains are kept equal by the replica, so the
*   crossing stays a property of the ring and not of the load. What it moved: against the old
*   cell, p0 gained chain B's input (5 fF in series with a 2/2 inverter) and n0 the replica (a
*   2/2 inverter; chain A's input is the old buffer's), the ring about 0.1-0.25 % slower at a
*   code (ff 105 C band 7 fine 655: 2.9953 GHz against 2.9987 in main's run of the tuning bench;
*   ss -40 C band 0 fine 0, the highest point: 5.1935 GHz against 5.2055 in main's run of the
*   tuning bench; the scratch deck's window, not the bench's figure).
*
* Sizes (every gate l=20n, the kit's GATE.W.1; lvt throughout)
*   Cac 5 fF, Rfb 100 k (ideal, cfac/rfac), each chain: as the old buffer's input, time constant
*     0.5 ns, a few periods at 3 GHz; Cac is about ten times the inverter's input.
*   inverter 1 nfin 2/2 (self-biased; as the old buffer's input and as tspc_div2's, so that the
*     two sides of the ring carry equal inputs).
*   inverter 2 nfin 4/4 (fanout of about 3 into inverter 3; symmetric: a skew here sits inside the
*     coupled nodes and would be cut by the coupling, the old 3/10 skew was dropped).
*   cross-coupled inverters after inverter 1 nfin 1/1 (half of inverter 1), after inverter 2 nfin
*     2/2 (half of inverter 2): g = G/2, weak enough that the chains' own inverters set each
*     edge (the coupled nodes toggled with the ring at every point run; no other strength was
*     run), strong enough that the two chains' duties at the second coupled node agree within
*     0.31 points at every point.
*   inverter 3 (the output, into 20 fF) PMOS 14 / NMOS 12: the one stage after the coupling, so
*     its rise against fall sets what is left. With 12/12 the output read 47.59 to 49.71 % (0.2
*     to 2.6 points below the complement of the coupled node, most at ss 105 C and 5 GHz, the PMOS
*     the weaker side; docs/failures/clk-buf-output-inverter-12-12.md); 14/12 gives 49.76 to
*     50.37 % over the 24 points below. Chain B's inverter 3 is the same 14/12, driving its wire
*     load only (bo), so that b2 carries the same gates as a2; its output is not loaded by a
*     dummy 20 fF (the Miller share of its gate differs a little; the coupled nodes a2 and b2 agree
*     within 0.31 points without one).
*
* Junctions (every device; asej adej psej pdej, BSIM-CMG)
*   The project's one rule: a diffusion is nfin x 27 nm wide (the model card's fpitch), 34 nm
*   long at an unshared end and 17 nm on a node that two devices share; area = nfin * 27n * L,
*   perimeter = nfin * 27n + 2 * L. No node here is shared (inverters only, no stacks; no merged
*   diffusions are assumed): 34 nm on every end. Every run below has them.
*   Wire loads (cwire) on every local net: a0 a1 a2 b0 b1 b2 bo dno.
*
* Runs of this cell (schematic, pre-layout, 2026-12-22)
*   Scratch decks (not a bench of the project): the tuning bench's own clock-point decks
*   (benches/tuning.py deck(): the DCO with its FLL closed, the divider on p0, this cell on n0 and
*   p0 into 20 fF, 4.5 / 6 ns, 3 ps), each at the codes, presets and bias operating points of a
*   signoff sim run of tuning on main's cells (2026-12-22), at 2.7, 3.0, 5.0 and 5.5 GHz where the corner's
*   range holds them (else its end: ff -40 C 2.79, ff 105 C 2.88, ss -40 C 5.19, ss 105 C
*   5.22 GHz), read as the bench reads (the last 2 / 3 ns). Duty % at 2.7 / 3.0 / 5.0 / 5.5 GHz,
*   least swing % of the four:
*     tt -40 C  50.24 / 50.20 / 50.29 / 50.37, swing 101.23
*     tt 105 C  49.97 / 49.98 / 50.08 / 50.12, swing 100.51
*     ss -40 C  50.14 / 50.12 / 50.30 / 50.33, swing 100.97
*     ss 105 C  49.86 / 49.84 / 49.78 / 49.76, swing  99.22
*     ff -40 C  50.27 / 50.27 / 50.28 / 50.33, swing 101.11
*     ff 105 C  50.01 / 50.02 / 50.20 / 50.24, swing 100.98
*   The buffer's supply (with fb's gate load) drew 60.0 to 151.2 uA over those points against 50.0
*   to 97.6 uA for the old buffer at 3.0 and 5.0 GHz (main's tuning run): about 33 uA more at 5 GHz
*   tt 105 C (122.3 against 89.2 uA), about 23 uW at 0.7 V.
*   Scratch cost: 571 s of single-thread runs over 42 decks (this cell and the two trials).
*   The tuning bench (signoff sim signoff/oscsampclk.toml tuning --corner tt, ss, ff, two ngspice at
*   a time, TUNING_PARALLEL=1, this machine shared with other runs, 2026-12-22), against main's
*   figures in brackets (a signoff sim run of the same bench on main's cells, 2026-12-22, whose
*   worst at each corner is the CI run of d73113a's): f_low, f_high GHz, fine gain (kdco_dev_pct),
*   swing %, duty % (the worst of 3.0 and 5.0 GHz; each point's two in braces):
*     tt -40 C  2.3656 (2.3713), 6.0696 (6.0699), 1.791 (1.847), 101.24 (101.215), 50.312 (52.152)
*               {50.214 at 3.0, 50.312 at 5.0}
*     tt 105 C  2.4474 (2.4496), 6.1067 (6.1252), -3.129 (-3.074), 100.70 (100.668), 50.062
*               (52.989) {49.982, 50.062}
*     ss -40 C  2.0311 (2.0336), 5.2004 (5.2055), 18.342 (18.386), 101.08 (100.773), 50.296
*               (52.483) {50.125, 50.296}
*     ss 105 C  2.1038 (2.1065), 5.2410 (5.2572), 12.554 (12.770), 99.587 (98.968), 49.768
*               (52.944) {49.837, 49.768}
*     ff -40 C  2.7869 (2.7924), 7.1533 (7.1527), -13.346 (-13.390), 101.29 (101.238), 50.291
*               (51.895) {50.262, 50.291}
*     ff 105 C  2.8803 (2.8853), 7.1781 (7.1927), -18.238 (-18.162), 101.02 (100.863), 50.194
*               (54.294) {50.016, 50.194}
*   band overlap 3.932 to 4.204 % (3.927 to 4.189). The duty row reads 49.768 to 50.312 % (limits
*   45 to 55; main 51.895 to 54.294 %), the swing row at least 99.587 % (at least 90; main 98.968).
*   The ring's range moved by the extra gates on stage 0: f_high -0.3 % at ss 105 C (5.2410
*   against 5.2572; the row's least, ss -40 C, 5.2004 against 5.2055, at least 5), f_low -0.2 %
*   at ff 105 C (2.8803 against 2.8853, at most 3). One-core seconds (tuning_runs.txt): tt 375.3
*   and 334.6, ss 280.3 and 360.7, ff 358.6 and 230.1 at -40 and 105 C (main's run: 350.0, 321.4,
*   273.9, 381.2, 362.2, 237.6), 32.3 one-core minutes in all.
*   Doubled wire loads (the scratch decks above with cwire 0.3 fF, the codes kept, 2.87 to 5.00 GHz
*   as run; 3.0 and 5.0 GHz codes at the six points): duty 49.83 to 50.35 %, swing at least
*   99.80 % (139 s of single-thread runs).
*   pushing (signoff sim ... pushing --corner tt and --corner ss, -j 1), %/% against main's (the CI
*   run of d73113a) in brackets, limit 0.2: tt 0.1307 (0.1347), tt -40 C 0.1670 (0.1570), tt 105 C
*   0.1186 (0.1197); ss 0.1652 (0.1607), ss -40 C 0.1836 (0.1928, the row's worst in that run),
*   ss 105 C (pushing_hot's run at ss) 0.1652. A reading's two window halves differ by about 0.01
*   (tt -40 C: 0.1722 and 0.1618 here, 0.1538 and 0.1662 on main): the moves are of that size.
*   One-core seconds (pushing_runs.txt): tt 178.9, 169.9, 162.2 at 25, -40, 105 C; ss 146.9 and
*   157.6 at 105 and -40 C and 147.2 for pushing_hot's run at 105 C.
*   startup (signoff sim ... startup --corner tt -j 1, STARTUP_PARALLEL=1): every case started
*   (no_start 0 at 25, -40 and 105 C); the worst time until the ADC clock stays within 5 % 3.688 /
*   3.610 / 3.499 ns at 25 / -40 / 105 C (3.608 / 3.477 / 3.431 on main; at most 10), the latched
*   start the worst at each; the power-up case alone 2.950 / 2.686 / 1.553 ns (1.831 at 25 C on
*   main; why it is later was not looked at); the first fb edge after en 5.287 / 4.338 / 3.893 ns
*   (4.279 / 4.195 / 4.276; at most 32: the divider's count at the start moves it by up to one fb
*   period of 4 ns). One-core seconds 152.3 / 192.2 / 143.7 (main 145.8 / 154.1 / 149.1).
*   model (signoff sim ... model --corner tt -j 3; it runs pll_dco.sp and pll_ring_isf.sp with this
*   cell), main's (the CI run of d73113a) in brackets: power 2.5267 (2.5082) mW low-noise and
*   1.8243 (1.8059) mW low-power (at most 20 and 11; the buffer about 18 uW more), jitter
*   estimates 3.2797 (3.226) and 4.5176 (4.4628) ps (from .noise and impulse sensitivity; at most
*   5 and 10), bw 2.9119 (2.8941) and 2.2133 (2.2229) MHz, bw_l 4.8949 (4.8881) and 3.8505
*   (3.8654) MHz, lock time 2.832 (2.832) us, model_params 4.0346 (4.5062) %; self_adjust
*   167.09 % (181.44), the stretch row missed on main too. 560.7 one-core seconds (main 691.9).
*   Not run on this cell: the loop, ripple, fll, carry, offset and divider benches, and tuning,
*   pushing, startup and model at the corners not named above.
*
* Design history
*   - The old cell (6 devices): Cac 5 fF and Rfb 100 k into a self-biased inverter 2/2 on n0
*     alone, inverter 2 PMOS 3 / NMOS 10 (its skew set the duty: on an ideal source 3/3 gave
*     41.9-47.7 %, 2/5 48.1-48.8 %, 2/7 48.7-49.4 %, 3/10 48.6-52.7 % from 2.0 to 7.6 GHz over the
*     corners), inverter 3 12/12 (the 8-fin output gave 92 % swing at 4.8 GHz ss 105 C). On the
*     ring the tuning bench read 51.80 to 54.67 % (CI run of 14e63d6, ring4) and 51.895 to 54.294 %
*     (CI run of d73113a, ring5), the worst at ff 105 C, 3.0 GHz, against 45 to 55 %: n0's starved
*     fall, not a size, set it, so no skew held it within 50 +- 2 % at every corner.
*   - The two chains with the coupling, output 12/12: 47.59 to 49.71 % (not kept,
*     docs/failures/clk-buf-output-inverter-12-12.md). Output 14/12 (this cell). Without the
*     ring's load replica on n0: met, not kept (above, "Loads on the ring").
*   - 22 transistors (two chains of 6, 8 in the cross-coupled inverters, 2 in the replica), 2
*     capacitors and 2 resistors, against the old cell's 6 transistors.
*
.subckt clk_buf vdd vss in inb out
Cac_a in a0 {5f*cfac}
Rfb_a a0 a1 {100k*rfac}
Np1a a1 a0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn1a a1 a0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np2a a2 a1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn2a a2 a1 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Np3a out a2 vdd vdd pmos_lvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=4.46e-07 pdej=4.46e-07
Nn3a out a2 vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
Cac_b inb b0 {5f*cfac}
Rfb_b b0 b1 {100k*rfac}
Np1b b1 b0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn1b b1 b0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np2b b2 b1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn2b b2 b1 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Np3b bo b2 vdd vdd pmos_lvt l=20n nfin=14 asej=1.285e-14 adej=1.285e-14 psej=4.46e-07 pdej=4.46e-07
Nn3b bo b2 vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
Npx1ab b1 a1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnx1ab b1 a1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npx1ba a1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nnx1ba a1 b1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npx2ab b2 a2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnx2ab b2 a2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npx2ba a2 b2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nnx2ba a2 b2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Npdn dno in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nndn dno in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_bo bo vss {cwire}
Cw_dno dno vss {cwire}
.ends
