# The loop bench ran past signoff's 40 minutes in CI

**Seen:** CI on a two-core machine stopped after 2 406 s with SIGNOFF FAIL: one corner's loop
bench had not finished within the bench's 40 minutes. The same commit had passed CI on an
eight-core machine in 34 minutes, where the ff loop run alone took 1 884 s. On a later machine the
typical corner alone ran past 40 minutes too (`signoff sim ... loop --corner tt`).

**Cause:** the bench's time is almost all the 600 ns loop run, and that run is bound by simulated
time: the 3 ps largest step (docs/failures, "timestep too small") bounds the time step, and the
loop deck with the logic co-simulated cost 4.5 s of one core per simulated ns on the later machine
(static-code decks 2.6 s; the difference is the XSPICE bridges: without the dac bridge 3.2 s,
measured on 24 ns decks). On two cores `signoff run` runs two corners at a time, so the third
starts only when one of them ends.

**Fix:** the loop run is 450 ns, little more than the rows need (settled by 200 ns, then 250 ns held;
the lock flag first rises 256 ns after the loop closes, at about 270 ns); the loop filter's integral gains were
raised so that it settles in that time (benches/loop.py); the static-code runs are 14 ns and the
preset-phase run 16 ns; the decks keep only the vectors they write (`.save`), not every node
(1.2 GB in a 600 ns run); the bench's time-out is 120 minutes. In the CI run on two cores that
followed, the bench took 27 minutes at tt, 24 at ss and 46 at ff, and CI 70 minutes in all. Tried and dropped: a 4 or 5 ps
largest step (25 to 30 % fewer points, but 6 ps stopped on a too small step at tt, and 4 ps had
stopped at ff before); KLU (no gain) and Gear integration (34 % slower). Not taken yet:
reltol = 2e-3 and trtol = 12, 4 and 11 % faster on a 24 ns static-code deck at tt, for the
accuracy they give up.
