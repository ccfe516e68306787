# With doubled wire loads the model's parameters drifted 16 to 21 % from the circuit

**Seen:** `make wires2x` on eca986d (2026-12-20, 20:06 to 21:13 UTC, cwire 0.3 fF in place of
0.15 fF, every corner-bearing bench at tt, ss and ff; docs/wires2x.md) missed the row
model_params (the model bench's param_drift_pct, at most 10 %) at every corner: 16.30 % at tt,
20.55 % at ss, 16.55 % at ff. With the wires as set the CI run of a80048a read at most 5.90 %
(ff). The largest differences between the committed parameters (model/params/, made from runs
with the wires as set) and the 2x runs (the model bench's model_figures.json of each corner):

| corner | prop step by charge, lp0 / lp1 | FLL bandwidth at 4 GHz, lp0 / lp1 | 32-code step, lp0 / lp1 | divider delay |
|---|---|---|---|---|
| tt | -14.0 / -13.5 % (0.0370 -> 0.0318 ps) | -13.5 / +5.7 % | -0.02 / +1.6 % | +4.1 % |
| ss | -12.0 / -13.1 % | +16.5 / -17.0 % (69.3 -> 57.5 MHz) | -6.1 / -3.9 % | +6.5 % |
| ff | -14.1 / -14.2 % | +13.2 / +16.0 % | -2.2 / -3.6 % | +2.9 % |

(differences of the 2x run against the committed figure, in % of the committed one; the row
divides by the run's figure, so it prints 16.3 % for tt's -14.0 %.) The period at the preset and
the budget's DCO wander moved by less than 1.4 %.

**Cause, found from the same run:** the committed parameters describe the circuit with the wires
as set, and two of them follow the wire load:
- The prop unit is a 0.740 fF capacitor whose node floats when the bit is off
  (cells/csw_bank.sp): its step is C^2 / (C + Cp), with Cp, the off node's load, 0.208 fF for the
  0.5775 fF step (the cell's sizing). With the wire doubled Cp is 0.358 fF and the step
  0.499 fF, 13.6 % less, as the model bench's charge measurement found (12.0 to 14.2 %). The fine
  bits are sized the same way, but their capacitors are larger against Cp, so their steps moved
  by 6 % or less.
- The FLL's bandwidth moves with the wire load on the detector's and the bank's nodes; the fll
  bench's own 2x figures moved by as much (fll rows, docs/wires2x.md).

**The model made again from the 2x runs:** model/make_params.py run on the 2x run's tuning, fll,
offset and model folders (a scratch folder of links; 2026-12-20) wrote parameters for tt and ff;
against them the same 2x model figures drift by 1.75 % at tt (the 32-code step, lp1) and 3.52 %
at ff (the same), within the row's 10 %. At ss the generator could not run: the 2x fll run at ss
gave no bandwidth (docs/failures/fll-fit-ss-wires2x.md). So the model follows the circuit once it
is characterised on that circuit's netlist, as it would be on an extracted layout; what does not
hold at 2x is the committed parameter set, made with the wires as set.

**Redesign:** not made. A small capacitor switched at its bottom plate has a step that follows
that node's load whether the node floats when the bit is off (C^2 / (C + Cp), the bank as it is)
or is tied to sw (C - Cp: the tie-switch trial in docs/failures/loop-model-ss-wires2x.md, which
found the same). A prop step taken as the difference of two larger capacitors, one switched on
as the other switches off, would cancel Cp to first order; it was not tried. The committed
parameters stay the wires-as-set ones; on an extracted layout they would be made again from its
netlist.

**Found on the way:** model/make_params.py failed with a Python traceback (FileNotFoundError)
where the fll run folder held no fll_bw.txt; it now says which file is missing and exits 1.
