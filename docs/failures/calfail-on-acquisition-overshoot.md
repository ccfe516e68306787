# cal_fail was flagged for a target that the band reached

**Seen:** with cal_fail set as soon as the integral code reached 0 or 1023 in acquisition, the
loop stand-in of tests/cases/loop_model.svh failed a target at band 7, code 950 (inside the fine
range): from mid-code the integral ran to 1023 during the pull-in and the sequencer flagged
cal_fail.

**Cause:** a bang-bang loop overshoots in acquisition: the phase error built up while the integral
slews (up to a reference period after the band search) is taken back by a frequency error of the
other sign, here more than the 73 LSB between the target code and the end.

**Fix:** the integral must stand at an end for 256 cycles in a row (rtl/startup_seq.sv
END_CYCLES); a target beyond the band keeps it there for good. The same target then locked at
code 950; tests/cases/ctrl_tb.sv cal_fail_acq (a target 462 LSB below band 2's code 0, search
skipped) still ends in cal_fail with no lock.
