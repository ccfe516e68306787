* offset: the bang-bang detector bbpfd alone, with its real drivers and load, under threshold mismatch
*
* A deck template: benches/offset.py fills every @NAME@ and runs it, once for each step of its
* searches, with one transient a mismatch seed in the control section (each seed's delvtrand
* values are set by alter before its transient; see benches/offset.py for the cycles).
*
* Stimulus (from the top, cells/oscsampclk_analog.sp):
*   ref   the 250 MHz reference: a source with 30 ps edges behind 200 ohm (as the loop bench
*         drives it), into the detector's ref pin with its wire load
*   fb    the divider's output stage: a source behind 200 ohm into two inverters, the last one
*         the size of div23_cell's modout driver (nfin=3; the one before it nfin=2 as its mob
*         stage), into the detector's fb pin with its wire load
* Load: sgn into a logic input, stood in by 0.3 fF plus the wire; sgnb carries its wire load.
* Every transient starts from 0 V on every node but the supply (uic): the first cycle of each
* transient sets the decision latch before the cycle that is tested (benches/offset.py).
.include "@HEADER@"
.include "@NETLIST@"
* reltol 1e-4: with 1e-3 the runs stopped on "timestep too small" at the ref input (20 to 50 ps
* largest steps), and with 3e-4 one seed's run stopped so at ff; 1e-5 with a 10 ps step moved
* the seed-free points by less than 0.03 ps (docs/failures)
.options chgtol=1e-16 reltol=1e-4
Vdd vdd 0 @VDD@
* reference behind 200 ohm
Vref refs 0 pwl(@REF_PWL@)
Rref refs ref 200
* feedback: the divider's last two stages as drivers
Vfb fbs 0 pwl(@FB_PWL@)
Rfb fbs fbi 200
Np_f1 mob fbi vdd vdd pmos_rvt l=20n nfin=2
Nn_f1 mob fbi 0 0 nmos_rvt l=20n nfin=2
Np_f2 fb mob vdd vdd pmos_rvt l=20n nfin=3
Nn_f2 fb mob 0 0 nmos_rvt l=20n nfin=3
Cw_fbi fbi 0 {cwire}
Cw_mob mob 0 {cwire}
* the block and its load
Xdut vdd 0 ref fb sgn sgnb bbpfd
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cin_sgn sgn 0 0.3f
Cw_sgn sgn 0 {cwire}
Cw_sgnb sgnb 0 {cwire}
.control
@RUNS@
.endc
.end
