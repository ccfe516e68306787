# Tracking across a major carry of the fine code, with the loop locked (ss 105 C)

A fine-code change that switched the bank's bits while Csw charged from vs drew a charge packet. At
a major carry (511 <-> 512) at ss 105 C this was a one-cycle dip of about 41 to 49 MHz
(docs/failures/loop-model-ss-wires2x.md). The bank now takes its word whole, in one discharge
phase (cells/csw_bank.sp, "code capture"). These runs put the locked loop on that carry, once with
the bank before the capture and once with it.

**How:** `make carry-track` runs the loop bench (`signoff sim signoff/oscsampclk.toml loop
--corner ss`) with the reference moved from 250 MHz (benches/loop.py reads OSC_LOOP_F_REF_HZ; the
make target alone sets it). At ss 105 C the loop's 4 GHz code lies about 27 fine LSB above the
carry, at fine 539 to 540. At 251.51 MHz (before) and 251.61 MHz (after) the lock falls on the
carry itself. The two banks' lock codes differ by about 2 LSB, so each reference was chosen from
that bank's first run at 251.36 MHz, which locked at 514 to 515 and at 516 to 517. Everything else
is the loop bench as it is: N = 16, the 145 ps reference step, the logic co-simulated, and the
acquisition gains of the time (kp0 14, ki0 256/256). model_error_pct has no meaning here, because
the model runs at 250 MHz. Schematic, 2026-12-22.

| run | bank | held | settled at | static phase error | ratio error | after 200 ns: largest and rms phase error | fine code after 200 ns | cycles that crossed the carry |
|---|---|---|---|---|---|---|---|---|
| 251.51 MHz | before the capture (the tree of ebd7874) | 328.95 ns | 51.05 ns | 2.00 ps | 84.5 ppm | 6.20 / 2.34 ps | 510 to 513 | 18 of 44 |
| 251.61 MHz | with the capture (this tree) | 241.54 ns | 138.46 ns | 1.27 ps | 71.1 ppm | 7.42 / 3.20 ps | 507 to 514 | 14 of 44 |

"Cycles that crossed the carry" counts the reference cycles after 200 ns whose fine code passed
from one side of 511.5 to the other. The phase error comes from the bench's loop_cycles.csv, once a
reference cycle.

**What it shows:** at N = 16 the locked loop tracked across the carry with both banks, and the
phase error stayed within about 7 ps. The packet did not show in lock. In lock the logic's update
lands at a fixed phase of phi: the falling edge of the reference, N/4 = 4 phi periods after fb,
plus d_cosim's output delay. At N = 16 that phase did not put the carry's bits into the charging
phase, or not often enough to show. The bank before the capture was not run at the ratios where
the update lands in p1 (N/4 a half-integer: N = 14 and 18). So this run does not show the packet
in lock, and it does not show that the packet is absent there. The carry bench (benches/carry.py,
rows carry_dip and carry_bad_words) steps the code at twenty phases of phi and at the
synchroniser's aperture, at every corner, and is the check of the capture.

The bank with the capture settled later (138 against 51 ns). The cause is its latency, 2.5 phi
periods more in the loop, with the acquisition gains of the time. The loop bench's ki0 has since
been set to 192/256 for that latency (benches/loop.py).

**Also run:** the preset forced onto the carry (fine 511, OSC_LOOP_PRESET_FINE), with the reference
left at 250 MHz, so that the loop pulls 27 to 29 LSB in from the carry. Before the capture the
loop never settled within the 380 ns run: the phase went to -245 ps and came back to +105 ps. With
the capture it settled at 359 ns, after a swing to -320 ps. Both are pull-ins from a preset far
from lock, and the carry is crossed once, at the first update (511 -> 524). They say little about
the carry.

**Not run:** N = 14 and 18 with the bank before the capture; the low-power mode; ff and tt.
