# Watchdog: a start allowance shorter than stated, a silent loss of lock, a FAIL on no pin

## What was built
The first watchdog on the feedback edges (rtl/fb_watch.sv, rtl/startup_seq.sv as of commit
2679878): quiet counted the reference cycles with no fb edge from the edge at which en rose, with
the steady limit WDOG.wd_quiet (8) alone; a stop while locked took the state to OFF; a FAIL of
the watchdog set STATUS.wd_fail and left cal_fail at 0; a FAIL of the target out of reach (en
kept at 1, the ring running at the frozen codes) was not watched.

## Its figures
- The start allowance: the two synchroniser stages delay the first change by two edges, so the
  first fb rise had to be sampled by edge wd_quiet - 2 after en rose: 24 ns at the reset value,
  where the header said 32 ns. tb/tb.sv wdog_start on that fb_watch.sv (Icarus, model parameters
  tt, seed 1, N = 20, the register reset values, 2026-12-21): with the DCO model started 24 ns
  after every rise of en (first fb rise 26.6 ns after en) the run ended in four stops and FAIL
  with wd_fail, as it did with the DCO started 54 ns after en; tests/cases/ctrl_tb.sv wdog_start
  on it (Icarus, 2026-12-21): with fb held low from en's rise, en fell at edge 11 when an fb rise
  was sampled at edge 0 (the bias still off: counted) and at edge 16 when the first fb rise was
  sampled at edge 16 (a stop where the allowance now ends). The start-up bench's
  earlier runs (slow FLL) gave no ADC clock edge for 5 to 10 ns after power-up, and the divider's
  first fb edge then waits up to N = 20 slow DCO cycles more: 24 ns is not twice that.
- A stop while locked: the lock detector cleared lock when the loop stopped (run_i = 0) and held
  lol, so lock fell with lol at 0: a loss of lock that no pin showed. The same for a new N and
  a band re-search from LOCKED.
- A watchdog FAIL showed on no pin (cal_fail 0, en 0); the FAIL of the target out of reach kept
  en at 1 and was not watched: its ring could stop unseen.

## Cause and fix
The synchroniser's two edges were not counted in the allowance, and the lock detector knew no
drop of lock but its own. The fix (rtl/fb_watch.sv, rtl/startup_seq.sv, rtl/lock_detect.sv):
changes seen at edges 1 and 2 after en's rise are not counted (they tell of fb edges before it)
and quiet counts from edge 3, with the limit doubled until the first fb edge is seen, so the
first fb rise must be sampled by edge 2 x wd_quiet (64 ns at the reset value, exact to the
edge: tests/cases/ctrl_tb.sv wdog_start); the sequencer raises lol through the lock detector
whenever it drops a claimed lock with CTRL.en set; cal_fail is high in every FAIL, with
STATUS.reach_fail and STATUS.wd_fail for the cause; a stop in the FAIL of the target out of reach
takes en to 0 and sets wd_fail too. tb/tb.sv wdog_start, wdog_lol and wdog_cal_fail check them on
the real-number loop (all passed at tt, ss and ff, seed 1, signoff sim of the logic bench,
2026-12-21).
