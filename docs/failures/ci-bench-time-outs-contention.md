# Two block benches stopped at their time-outs in a CI run that shared the machine

**Seen:** `bash .ci/run` on a clean clone of commit 6e840c9 (2026-12-19, from 16:21 UTC), while
the last 25 minutes of a `make wires2x` run (five benches at once) shared the eight cores with
it: the fll bench at ss stopped at its 12-minute time-out (started 16:29:51, its last record, the
5 GHz point's second run, written at 16:39:38), and the divider bench at ff stopped at its
12 minutes in its tenth run (ratio 20 at 5.5 GHz). The run was stopped there; its verdict was not
reached. In the CI run of fc82a40 (alone on the machine) both had passed: fll at ss in 8.0
one-core minutes with its 5 GHz point run twice, the divider at ff in 4.1 with runs of 4N + 7
input cycles, now 5N + 7 (docs/failures/divider-start-wires2x.md).

**Cause:** the time-outs were set at about 1.6 times a bench's one-core minutes on a machine
shared by the CI run's own benches; CI runs up to eight benches at once, several with two ngspice
each, so a bench's wall time runs up to about twice its one-core time, and more with any other
load. The divider's longer runs and the fll bench's retry of a point both add to it.

**Fix:** the time-outs (minutes) of tuning 10 -> 20, pushing 8 -> 16, fll 12 -> 24, divider
12 -> 24, offset 8 -> 16 (signoff/oscsampclk.toml); no figure, limit or run length changed. A
time-out bounds a bench that hangs; these still do.
