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
*     The skew of inverter 2 sets the duty: 3/3 gave 41.9-47.7 %, 2/5 48.1-48.8 %, 2/7 48.7-49.4 %;
*     3/10 with the 12-fin output gives 48.6-52.7 % from 2.0 to 7.6 GHz over all corners, and
*     98.5-101 % swing at 20 fF (the 8-fin output gave 92 % at 4.8 GHz ss 105 C).
*
* Design history
*   - see sizes; 6 devices.
*
.subckt clk_buf vdd vss in out
Cac in a {5f*cfac}
Rfb a b {100k*rfac}
Np1 b a vdd vdd pmos_lvt l=20n nfin=2
Nn1 b a vss vss nmos_lvt l=20n nfin=2
Np2 c b vdd vdd pmos_lvt l=20n nfin=3
Nn2 c b vss vss nmos_lvt l=20n nfin=10
Np3 out c vdd vdd pmos_lvt l=20n nfin=12
Nn3 out c vss vss nmos_lvt l=20n nfin=12
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends
