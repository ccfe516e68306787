# The power rows counted the logic at a fifth of its routed power

**Seen:** the model bench added 0.153 mW for the logic to both power rows: a Yosys count of
flip-flops and gates times an energy per flip-flop and per gate toggle read by eye from the kit's
Liberty, and a guessed activity. The flow's own report of the routed logic (OpenSTA's default
activity, the kit's slow corner) gave 0.95 mW, 0.36 mW of it leakage.

**Cause:** the energies and the activity were stated, not measured, and the clock tree, the
repair buffers and the wires of the routed logic were not in the count.

**Fix:** scripts/logic_power.py (make logic-power) reads the routed netlist, its SDC and its
extracted parasitics with the kit's typical Liberty in OpenSTA, with the switching activity of a
VCD of tb/tb.sv over 240 cycles of locked tracking at tt moved onto the netlist's pins, and writes
model/params/logic_power.txt, which the bench adds: 0.643 mW (internal 0.384, switching 0.198,
leakage 0.061; the clock tree 0.27 mW of it). The power rows at tt read 2.401 and 1.699 mW
(model bench, signoff sim at tt), within 20 and 11 mW. The bench refuses the file once rtl/
changes.
