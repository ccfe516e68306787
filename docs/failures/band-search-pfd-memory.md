# A band-search trial judged the previous trial's phase, not its own frequency error

**Seen:** with 16 cycles of wait and a 32-cycle count per trial, the per-cycle loop stand-in of
tests/cases/loop_model.svh (Csw in band steps of 11.8 %, fine LSB 0.0175 %, a phase-frequency
detector that keeps its sign through cycle slips) chose band 2 for a target at band 2's code 877,
28 LSB (0.5 %) beyond the choosing trial's code 849: the choosing trial came after a trial at
band 3 that was 5.4 % too slow (309 LSB) and had left the phase error positive, and at 0.5 % (20 ps a cycle)
the phase needs up to 200 cycles to cross zero, so the count said "slow".

**Cause:** a phase-frequency detector keeps the sign of the phase error through cycle slips: with
a frequency error eps its decision turns to the sign of eps only after up to 1/eps cycles, from
whatever phase the previous trial left (anywhere in -T_ref to T_ref).

**Fix:** the trial waits 64 cycles and counts 64 (rtl/regs.sv SEARCH): the majority is right for
|eps| > 1/(64 + 32) = 1.0 % (60 fine LSB), and nearer than that to a trial's code either verdict
leaves the target inside the chosen band (the choosing code sits half a band step, 337 LSB, from
mid-code, so at least 114 LSB remain to the end). The end-band checks at codes 32 and 991 carry
the same 60 LSB uncertainty. tests/cases/ctrl_tb.sv search_sweep: 21 targets, from 0.9 of a band
step faster than band 0's mid-code to 0.85 slower than band 7's, each end in the nearest band
(away from the decision points), locked and clear of the ends, or in cal_fail beyond reach.
