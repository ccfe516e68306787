# The ripple bench's preset 2 LSB off at ss -40 C: its first preset run read before its FLL settled

**Seen:** with the crossing clk_buf (two chains on n0 and p0) the ripple bench at ss (signoff sim
ripple --corner ss, 2026-12-22, schematic) read dj_pp_ps 36.346 at ss -40 C (the project's
stretch row ripple_cold, at most 30) and 20.906 at ss 105 C, against 15.057 and 13.170 in the CI
run of 2d2ca6f on the buffer before. The ripple's own part hardly moved: tone_pp_ps 9.377 and
7.276 against 9.332 and 7.122. What grew was the phase's walk: at ss -40 C the phase error at the
detector went from 22.6 to 45.2 ps over the 40 ns measured window (outside the loop bench's
+-25 ps lock window), a DCO 2.3 MHz fast of lock that the tracking gains (kp 0, ki 4/256) do not
pull in within the run; at ss 105 C from -27.7 to -8.0 ps. The bench means to measure a locked
loop from a locked preset.

**Run:** the preset runs of benches/loop.py (calibrate_run: the analog top with its codes held on
the clean supply, 14 ns, read over its second half) at ss -40 C, band 1, each started from the
bench's interpolated state (vctrl 0.3999 V, vs 0.0987 V; scratch copies, the same cells):
fine 256 4.170746 GHz, fine 453 3.997845 GHz, fine 768 3.748846 GHz. Interpolated in the period
between 256 and 768, 453 should read 3.99765 GHz: the bank is linear there within 0.05 LSB, and
the code for 4 GHz is 450.4 (451 with calibrate's half prop unit), not the 453 the bench used.
calibrate's first run (fine 256) starts from a rough state (vctrl 0.5 vdd, vs 0.2 vdd), its second
from the first's end; the first had not settled by its read window at this point, so the line
between them, and the code, were off by 2 LSB (1.7 MHz). On the buffer before the bench's preset was 454, and
its phase walked 12.7 ps over the window there (about 1.3 MHz, 1.5 LSB, read from the walk, not
from a run at the code): inside the lock window, so the row read 15.057 ps.

**Cause:** a preset read from an unsettled run. The preset code is a property of the bench, not of
the loop: a locked loop sits at the integral's code for the reference, within a fraction of an LSB.

**Fix:** benches/ripple.py refine_preset: one more preset run at the code that calibrate gives,
from its interpolated state; the code moves by (1/f_target - 1/f) over the period's slope a LSB,
rounded with the same half prop unit (at most 16 LSB: more fails the bench). It costs one 14 ns
run a point, about half a one-core minute. The loop bench keeps calibrate as it is (it starts with
a 145 ps phase step at its acquisition gains, which pull in a few LSB).

**After the fix** (signoff sim ripple --corner tt,ss,ff, 2026-12-22, schematic, the crossing
clk_buf; the CI run of 2d2ca6f on the buffer before in brackets): dj_pp_ps 11.258 / 8.991 / 8.896
at tt / ss / ff (9.315 / 13.170 / 7.500), 9.274 at tt -40 C (8.769), 14.373 at tt 105 C (13.319),
21.497 at ss -40 C (15.057). The check run moved the code by +2 at ss, -2 at ss -40 C and 0 at
tt, tt -40 C, tt 105 C and ff. At ss -40 C the phase still walks, 10.1 to 25.9 ps over the window
(about 1.6 MHz if read as a frequency error): not explained by the preset on the clean supply,
which the check run put within half an LSB; not investigated further (the row is met, with 8.5 ps
to spare). The preset's clean-supply frequency and the loop's mean frequency in the ripple were not
compared run for run.
