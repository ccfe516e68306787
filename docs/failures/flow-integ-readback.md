# The integral's register readback became the slow corner's critical path

**Seen:** with the decision register in place (rtl/oscsampclk_ctrl.sv's sgn_q; the loop filter's
integral, its gears, the sequencer and the lock detector reading it), the flow's clock-tree stage
(flow/run.sh at NUM_CORES 1, `signoff sim signoff/oscsampclk.toml flow --corner tt`, 2026-12-20,
commit 64b2e99; the run was stopped in detailed routing, so no routed figure) reported a worst
setup slack of +22.6 ps at the slow corner (+32.4 ps after global routing), on the path from
lock_detect's run_q through its run length, the sequencer's boost, the loop filter's gear and
gains, the 20-bit integral sum and its clamp and delta-sigma carry, to the register port's read
mux and reg_rdata.

**Cause:** the register map's INTEG word read rtl/dlf.sv's integ_o, the integral code of the
update that the next edge will take (combinational from the registered state, the sequencer's
controls and the decision), and reg_rdata is timed from the falling edge that launches that state
to 200 ps before the next rising edge (the host's set-up): 1.8 ns for a path made for a whole
cycle once the decision no longer cut it short.

**Fix:** the INTEG word reads the registered accumulator's code (dlf's acc_code_o, acc >>
FRAC_W, as rtl/regs.sv's map already said), commit 3ca47a4; the lock detector and the sequencer
still read integ_o. The next run's clock-tree stage reported +692 ps (lock_detect's lock
register to the lock output, the code outputs' 1 ns budget), +681 ps after global routing
(estimated wires, not the extracted parasitics of the routed logic: that run of the flow bench
had not finished when this was written).
