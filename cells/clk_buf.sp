* clk_buf: inverter buffer from one ring phase into the ADC clock load (20 fF, placed above).
*   The input is AC-coupled into a self-biased inverter (feedback resistor), so its threshold sits
*   at the mean of the ring phase whatever the ring's levels; two more inverters drive the load.
*   Three inversions: out is the complement of in.
*
* Ports
*   vdd, vss   supply and ground
*   in         ring phase n0 (the complement of p0, which clocks tspc_div2: balanced loads)
*   out        to the 20 fF ADC clock load
*
* Sizes
*   Cac 5 fF, Rfb 100 k (ideal, cfac/rfac): time constant 0.5 ns, a few periods at 3 GHz; Cac is
*     ten times the inverter's input so the coupling loses < 10 % of the swing.
*   inverter 1 lvt nfin 2/2 (self-biased), inverter 2 PMOS 3 / NMOS 10, inverter 3 nfin 12/12.
*     The skew of inverter 2 sets the duty. Sweeps on an ideal source before the junctions (no
*     longer the cell's figures): 3/3 gave 41.9-47.7 %, 2/5 48.1-48.8 %, 2/7 48.7-49.4 %, 3/10
*     with the 12-fin output 48.6-52.7 % from 2.0 to 7.6 GHz over all corners and 98.5-101 %
*     swing at 20 fF (the 8-fin output gave 92 % at 4.8 GHz ss 105 C). On the ring, with the
*     junctions, the tuning bench (the worst of its 3.0 and 5.0 GHz points; `.ci/run` on a clean
*     clone of 14e63d6, 2026-12-21, schematic, on ring4) read 51.80 to
*     54.67 % over tt, ss and ff at -40 and 105 C, the worst at ff 105 C (3.0 GHz, the ring's
*     most starved point), against 45-55 %: the ring's n0 has a starved fall and an unstarved
*     rise, so the mean that the self-biased input sits at is not its 50 % point.
*   every gate l=20n (the kit's GATE.W.1).
*
* Junctions (every device; asej adej psej pdej, BSIM-CMG)
*   The project's one rule: a diffusion is nfin x 27 nm wide (the model card's fpitch), 34 nm
*   long at an unshared end and 17 nm on a node that two devices share; area = nfin * 27n * L,
*   perimeter = nfin * 27n + 2 * L. No node here is shared (three inverters, no stacks; no merged
*   diffusions are assumed): 34 nm on every end. What they add (delay deck of 2026-12-20,
*   schematic: in from a 5.0 GHz sine through the divider bench's two shaping inverters, out into
*   20 fF x cfac): in rising to out falling 33.2 / 45.4 / 24.4 ps without, 35.6 / 48.9 / 26.1 ps
*   with them at tt / ss 105 C / ff -40 C; duty 51.9 / 52.1 / 51.5 % without, 52.4 / 52.8 /
*   51.8 % with; swing 101.7 / 99.2 / 102.3 % without, 101.6 / 98.8 / 102.2 % with (the deck's
*   sharp edges, not the ring's). At the ring, with them, the tuning bench (signoff sim at tt,
*   2026-12-20) read a duty of 50.53 / 51.39 % and a swing of 101.17 / 100.63 % at -40 / 105 C
*   (limits 45-55 % and at least 90 %); ss and ff not run on them.
*
* Design history
*   - see sizes; 6 devices.
*
.subckt clk_buf vdd vss in out
Cac in a {5f*cfac}
Rfb a b {100k*rfac}
Np1 b a vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn1 b a vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np2 c b vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nn2 c b vss vss nmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Np3 out c vdd vdd pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
Nn3 out c vss vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends
