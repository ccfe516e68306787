# The loop model's noise from the whole DCO spectrum gave 19 ps where the linear budget gave 4.5

**Seen:** model bench at tt, first version: the DCO's random walk a reference cycle taken as the
structure function of the whole DCO spectrum at lag T_ref (FLL plus the ring high-passed by the
FLL) was 2.1 ps; the time-domain model then gave 19.5 ps and 0.73 MHz against the linearised
loop's 4.5 ps and 1.77 MHz.

**Cause:** the ring's noise above the FLL's bandwidth is a bounded phase noise (the FLL high-passes
it); its variance over one cycle does not accumulate, but a random walk of that step does.

**Fix:** the random walk takes the white frequency noise only, eq. (34)'s coefficient times T_ref
(1.07 ps at tt); the ring's noise stays in the linearised budget. The two then agree: 4.8 / 4.5 ps,
1.67 / 1.77 MHz.
