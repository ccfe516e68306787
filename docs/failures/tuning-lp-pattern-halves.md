# The low-power mode read as unsettled by 4.7 % when it was settled

**Seen:** the tuning bench's settling check (the two halves of the measured periods must agree
within 0.2 %) flagged the low-power points at tt -40 C with +4.7 % and -2.8 %, while their
frequency over the same window moved by less than 0.5 % from one nanosecond to the next.

**Cause:** in the low-power mode the Csw bank switches once every two periods of phi, so the
ring's periods repeat in a pattern of 4 (one charge event per 4 periods); halves of 2 periods
each held different parts of that pattern.

**Fix:** `settled_frequency` takes the pattern (2 in the low-noise mode, 4 in the low-power mode),
reads a multiple of twice the pattern, and splits it into halves of whole patterns; the low-power
and slow points are read over 3 ns (a test holds a 4-period pattern read both ways).
