# The integral code jumped from the top of the fine range to about 0

**Seen:** in rtl/dlf.sv before this fix (8-bit fine code, 6 fraction bits), the accumulator was a
15-bit signed register and ACC_MAX was its largest value, 2^14 - 1. With the integral at the top,
acc + ki (ki up to 255) left the signed range, the sum read negative, the `acc_next < 0` branch
clamped it to 0, and the fine code went from 255 to about 0 in one reference cycle: the largest
frequency step the DCO can make, in the wrong direction.

**Cause:** no headroom bit for the carry of acc + ki, and ACC_MAX set to the register's all-ones
value instead of the top code with a zero fraction.

**Fix:** the held accumulator is FINE_W + FRAC_W = 18 bits unsigned in [0, (2^10 - 1) * 2^8 =
261888]; acc +- ki is formed in 20 bits signed (a carry bit and a sign bit), then clamped.
tests/cases/dlf_tb.sv (acc_top, acc_bottom) runs ki = 1023/256 LSB into both ends for 40 cycles:
the code never moves away from the end it runs into, stands at 1023 (0), and one step back gives
1019 (3). With one headroom bit fewer (19 bits) acc_top fails.
