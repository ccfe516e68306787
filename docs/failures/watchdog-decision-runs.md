# Watchdog on the decisions alone (not kept)

## What was tried
A stopped DCO (a latched ring) gives no feedback edges, and the bang-bang detector then holds one
decision. The first criterion weighed for the watchdog was the decisions alone: a run of one
decision longer than some threshold means a stopped DCO. It needs no new input and no second
clock domain.

## Its figure
The logic with its watchdog blind (tb/tb.sv +only=wdog_blind: fb from a free-running clock, the
decision held at 0 and at 1 from each state, the register reset values; Icarus, model
parameters tt, seed 1, 2026-12-21), which is the logic before the watchdog: cal_fail after 576 to
704 edges in SETTLE and the band search, 1275 in PRESET (HOLD 255), 1020 to 1022 in acquisition,
1112 to 1159 when locked and 26 474 to 38 649 in acquisition's tracking gear; en never went low,
and cal_fail named the wrong cause (the target out of reach).

The runs of one decision that a running DCO gives in normal operation, measured by the monitor
in tb/tb.sv (its closing "longest run of one decision with the DCO running" line: every case of
the bench, the band-end cases included; Icarus, real-number models, seed 1, 2026-12-21):

| state  | tt  | ss  | ff  |
|--------|-----|-----|-----|
| SETTLE | 301 | 301 | 301 |
| WAIT   | 640 | 640 | 640 |
| COUNT  | 704 | 704 | 704 |
| PRESET | 255 | 380 | 380 |
| ACQ    | 339 | 388 | 397 |
| LOCKED | 136 | 147 | 134 |
| FAIL   | 957 | 957 | 957 |

(SETTLE's 301 is a case that holds the codes at a band end for 300 cycles; WAIT and COUNT run
across trials: a band far from the target says one thing through several trials, which is how
the search reads frequency.)

## The cause
The band search reads the frequency from long runs of one decision (rtl/startup_seq.sv), so a
legitimately slow or fast DCO in the search gives runs of 640 to 704 edges, and a run threshold
above them cannot meet 600 edges from the stop to the bias off; a threshold by state (short in
LOCKED, long in the search) still leaves the search and early acquisition slower than 600 edges,
and any threshold is a guess about runs that the model's noise and the target set.

## What was kept
A feedback-edge check (rtl/fb_watch.sv): the divider's output fb clocks a 2-bit Gray counter, two
flip-flops synchronise it into the reference domain, and WDOG.wd_quiet (8) reference cycles with
no change mean a stopped DCO. It does not depend on the decisions, so it is the same in every
state: tb/tb.sv wdog_states (tt, ss, ff) took en low at most 12 (tt) and 11 (ss, ff) edges after
the stop in every state with either held decision, and wdog_band_ends saw no stop at either end of
every band, both bias modes, N = 12 and 20.
