# At doubled wire loads two start-up cases at ss had not settled by their windows' end

**Seen:** `make wires2x` on 44b6aaa (2026-12-22; docs/wires2x.md): startup_misses read 1 at ss
(105 C) and startup_misses_cold 1 at ss -40 C, against 0; every other corner and case started.
- ss 105 C, power-up: within 5 % only at the window's end, its last 2 ns's halves 3.8878 and
  3.9431 GHz against 3.99965 settled (more than 1 % apart): no time. The other cases there took
  0.225 to 4.998 ns (t_run_ns 4.998, bias off).
- ss -40 C, en low for 2 ns: its last 2 ns's halves 3.8828 and 3.9242 GHz against 3.94195
  settled: no time. Its power-up took 4.056 ns there.
With the wires as set the same cases took at most 4.635 ns at ss and 4.786 ns at ss -40 C (the CI
run of 082dfdd), and at 2x on the clk_buf before the start-up rows held (5.055 ns at worst, make
wires2x on d73113a).

**Cause (from the runs, not isolated):** the FLL is slower at 2x at ss: the fll bench read 40.189
MHz at ss -40 C (53.119 with the wires as set), and the frequency is still climbing 1 % a ns at
6 to 8 ns after power-up. The crossing clk_buf, whose second chain and cross-coupled inverters
load n0 and p0 as well, came between the two 2x runs; which of its loads slows the start was not
looked into.

**Redesign attempt:** none in this session. **Not met at 2x.**
