# With doubled wire loads the divider bench counted two intervals where it needs three

**Seen:** `make wires2x` (every corner-bearing bench with cwire 0.3 fF, the run of commit 78e073e
that docs/wires2x.md names) read divider.wrong_ratios = 5 at tt, ss and ff: every ratio failed
at 5.5 GHz, none at 2.7 GHz. benches/divider_count.py said "only 2 full intervals after the
start (fb edges 5)" with counts [N, N]: at tt, N = 12 and 20, the feedback's rising edges came at
0.69, 13.91, 13.91 + N, 13.91 + 2N and 13.91 + 3N input cycles, the run ending at 4N + 7 (55 and
87 cycles). With the bench's 0.15 fF the second edge had come 3.7 to 5.9 input cycles after the
start, and the third at most N + 6.

**Cause:** the bench, not the divider: every counted interval held exactly N input edges. From
0 V (uic) with doubled loads the chain's start-up at 5.5 GHz took one long first period (13.2
input cycles after the glitch) before it settled to N, so after the two edges that the count
leaves out (the glitch and the start-up edge) the run of 4N + 7 cycles held two intervals, and
the post rightly calls a ratio with fewer than three counted intervals not exact.

**Fix:** each run lasts 5N + 7 input cycles (benches/divider.sp), room for three counted
intervals after a start-up edge as late as N + 7 cycles; the count's rules are unchanged. The
divider bench with it (signoff sim, outside the project) read wrong_ratios = 0 at tt, ss and ff
with the bench's wire loads and with them doubled; (runs of signoff sim outside the project, -j 3 each, 2026-12-19). It costs a quarter
more time points than before (5N + 7 against 4N + 7 cycles a run).
