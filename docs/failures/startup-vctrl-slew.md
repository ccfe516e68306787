# The ADC clock is not within 5 % of its settled frequency 10 ns after power-up: vctrl climbs from 0 V at the detector's slew

**Bench:** benches/startup.py (the DCO with its FLL closed on benches/dco_closed.sp's circuit, no
behavioural source in the IP, the corner's first 4 GHz code; cases: power-up from every node at
0 V, en low for 2, 8 and 32 ns, the ring's latched pattern with vctrl at 0.69 V, a 5 % supply
step). A case's time runs from its event (the power-up's from the start of the supply ramp, 0.6
ns before en rises) until the ADC clock's period-by-period frequency stays within 5 % of the
settled frequency; the rows want every case within 10 ns.

## ring4 (signoff sim, schematic, 2026-12-21, tt, the bench of commit 65b4f6f: the settled frequency at vdd read 14-16 ns after the 32 ns en low's end)

| case | power-up | en low 2 ns | 8 ns | 32 ns | supply step | latched |
|---|---|---|---|---|---|---|
| time (ns) | none | 3.116 | 7.022 | 8.792 | 0.235 | none |

Settled 4.00816 GHz at vdd, 3.97843 GHz after the step; no_start 2, t_run_ns 8.792; 212.8 one-core
seconds. The latched start stayed latched (vctrl 0.692 V, every |p_i - n_i| 0.000 V at 10-11 ns):
the check that the latch of docs/failures/ripple-cold-ring-start.md would have failed.

## ring5 (signoff sim, schematic, 2026-12-21, one point at a time; the bench of commit 5e0c0c3)

| point | power-up | en low 2 ns | 8 ns | 32 ns | supply step | latched | settled at vdd / after the step (GHz) | t_run_ns | no_start | one-core s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C (band 2 fine 600) | none | 3.466 | 7.662 | 9.304 | 0.235 | 6.418 | 4.01060 / 3.98129 | 9.304 | 1 | 369.0 |
| ss 105 C (band 1 fine 507) | 10.322 | 3.846 | 5.740 | 8.596 | 0.224 | none | 4.02796 / 3.99135 | 10.322 | 2 | 332.5 |
| ff -40 C (band 4 fine 221) | none | 3.889 | 6.762 | 7.992 | 0.247 | 4.022 | 3.99554 / 3.96572 | 7.992 | 1 | 411.5 |
| tt -40 C (band 2 fine 600) | none | 4.488 | 8.479 | 10.328 | 0.104 | 6.325 | 3.97779 / 3.94335 | 10.328 | 2 | 367.0 |
| ff 105 C (band 4 fine 377) | 6.077 | 2.700 | 4.090 | 5.019 | 0.247 | 4.108 | 3.99698 / 3.97406 | 6.077 | 0 | 337.2 |

Times in ns from each case's event; "none": not within 5 % by the window's end (11 ns). The
rows' limits: t_run_ns at most 10, no_start at most 0. Met at ff 105 C only. Misses: the power-up
at tt, tt -40 C and ff -40 C (not within 5 % by 11 ns) and at ss 105 C (10.322 ns), the 32 ns en
low at tt -40 C (10.328 ns), the latched start at ss 105 C. The latched start ran at every other
point (4.0 to 6.4 ns), the ring's phases in antiphase at the window's end (largest |p_i - n_i|
0.66 to 0.72 V). Not run with this schedule: ss -40 C and tt 105 C. An earlier schedule (the
settled frequency read 16 ns after the last en rise; the first 91 ns the same run) gave at
ss -40 C: power-up none, en low 2 ns 5.761, 8 ns 10.141, 32 ns none, latched 10.169 ns; at tt
105 C every case within 7.780 ns (no_start 0).

## Cause of the misses at power-up and after the long en low

With en low, and at power-up, vctrl sits near 0 V (freq_det pulls it down while en is low: at tt
from 0.367 V to 0.004 V over the 32 ns). After en rises the FLL charges vctrl at about 35 to 50 mV
a ns, and the ring gives no clock edge until vctrl reaches about 0.33 to 0.35 V (1 ns means of the
ADC clock, ring5, the runs above): the first edges came 7 ns after the power-up at tt 105 C, 8 ns
at tt and 9 ns at ss 105 C, and none within the 11 ns window at tt and ss -40 C (vctrl 0.35 and
0.31 V at 10 ns); after the 32 ns en low 6 to 7 ns after en at tt 105 C, tt and ss 105 C, 8 ns
at tt -40 C and 11 ns at ss -40 C. The FLL then overshoots, by 6 to 10 % (tt: 4.26 GHz
at 10-11 ns after power-up and 4.40 GHz at 8-9 ns after the 32 ns en low, against 4.01 GHz
settled), and comes within 5 % one to two ns after that. So the time is set by the detector's
slew of vctrl from 0 V and by the overshoot, not by the ring: with ring5 the latched start from
vctrl 0.69 V runs (the ring has no stable DC state), and the 2 ns en low, which leaves vctrl
near its operating point, runs within 2.7 to 4.5 ns at the five points (5.8 ns at ss -40 C in
the earlier schedule). At ss 105 C the latched start
misses the other way: the ring runs at once, 7 GHz at vctrl 0.64 V, and the FLL brings vctrl
down from 0.69 V too slowly (4.26 GHz at 10-11 ns, 5.8 % above the 4.028 GHz settled).

## Bench trials not kept

- The settled frequency of each case read over its own window's last ns: at tt with ring4 the
  power-up case read 9.657 ns against its own 4.2595 GHz, a clock still 6.3 % above the 4.008 GHz
  it settles at. Not kept: a case's window end is not settled where the FLL is still
  overshooting. Kept: one settled frequency at vdd for every case at vdd (the latched run's too),
  read over the 2 ns before the supply step, and the step case's own after the step.
- That reading 16 ns after the last en rise: with ring5 at ss -40 C its two halves read 4.155
  and 4.044 GHz (still falling from a 4.27 GHz overshoot after the 32 ns en low). Kept: 20 ns,
  and a reading whose halves differ by more than 1 % fails the bench.

## Not done then

No fix was made then (the fix since: the last section): the product change would be a start of vctrl nearer its operating point when en
rises (a preset of the FLL's capacitor by the cells, or the logic holding en low for less time
than vctrl takes to decay), which is a change to freq_det or the logic and moves other benches'
figures. The en-low stretches are not cheaper a ns than the running ones (334 against 343 time
points a ns at tt at the 3 ps largest step); they are 40 % of the chained run's points.

## The bench with a window a case, the bias-off start and fb's first edge (signoff sim, schematic, 2026-12-21, tt 25 C and ss -40 C, ring5, freq_det with its pull to 0 V)

The bench then (benches/startup.py with 8 ns windows at 3 ps): three runs, two at a time (the
chain: power-up, en low for 2, 8 and 32 ns, the settled reading 20 ns after the last en rise, the
5 % supply step; the latched start; the start from the bias off, en rising 2 ns after the start of
the supply's ramp), a window of 8 ns a case (4 ns for the step), each window's last 2 ns held to
the halves check, and fb's first edge after each en rise counted from the ring's own first edge. Band 2 fine 600; settled
4.01007 GHz at vdd (halves 4.00987 / 4.00975), 3.98876 GHz after the step.

| case | power-up | en low 2 ns | 8 ns | 32 ns | supply step | latched | bias off |
|---|---|---|---|---|---|---|---|
| time (ns) | none | 4.346 | none (halves 4.403 / 4.254 GHz) | none (halves none / 3.662 GHz) | 0.217 | none (halves 4.199 / 4.012 GHz) | none |
| first fb edge after en (ns) | none by 8 ns | 3.557 | 7.501 | none by 8 ns | - | - | 7.680 |

no_start 5, t_run_ns 4.346; t_fb_ns not printed (no fb edge within the 8 ns windows of the
power-up and the 32 ns en low), so its rows fail for want of it.

At ss -40 C (the same bench, band 1 fine 507, settled 3.95123 GHz at vdd, halves 3.95218 /
3.95052, 3.90689 GHz after the step): every case but the supply step (0.050 ns) missed, no_start 6;
the power-up, the 32 ns en low and the bias-off start gave no clock edge at all within 8 ns
(vctrl 0.1887, 0.2515 and 0.2094 V at their windows' ends), the 2 ns en low and the latched start
were not within 5 % at 8 ns, the 8 ns en low's last 2 ns read 2.588 / 3.825 GHz; fb's first
edge 4.438 ns after the 2 ns en low, none within 8 ns after the other three en rises; t_fb_ns not
printed. 97.6 one-core seconds (36537 time points). vctrl at the windows' ends
0.2867 V (power-up) and 0.3159 V (bias off), against 0.365-0.371 V where the clock runs. 98.9
one-core seconds (the chain 78.9, 30514 time points; the latched run 11.2, 2933; the bias-off run
8.8, 3381), against 369.0 at tt with the schedule above (35729 to 36790 time points in its chain,
on a machine more loaded: a time point cost 2.7 ms of one core here, about 9 ms there). The 8 ns
en low is now a miss where the 11 ns window of the schedule above gave 7.662 ns: at 8 ns the FLL
is still in its overshoot (4.40 GHz), which the halves check refuses; the latched start likewise.

## Bench trials not kept (the bias-off start)

- The bias-off start from an operating point of the circuit with en low: ngspice's operating
  point did not converge (dynamic and true gmin stepping and source stepping failed, then
  "Transient op failed, timestep too small"; tt, scratch deck of the chained run's circuit).
- The bias-off start by uic with the supply and the code lines at their levels from time zero, en
  low, vctrl and vs at 0 V and the ring's ten phases at vdd by .ic (tt, signoff sim, 2026-12-21):
  tspc_div2's output phi settled at 0.36 V (half the supply) with its clock p0 high, and the
  divider's three div23_cell then toggled fb every 1.245 ns by themselves (fb's full swings at
  0.064, 0.46, 1.086, 2.327, 3.571, 4.815, 6.06 and 7.306 ns) with the ring stopped until 7.9 ns;
  counted from en's rise at 0.5 ns that run read a first fb edge of 0.586 ns. Not kept: the
  divider's own start made those edges, not the ring. Kept: the bias-off run starts as the
  power-up does (the supply ramped, every node from 0 V) with en low until 2 ns, and fb's first
  edge counts only after the ring's own first full swing of p0 (at power-up fb swung 0.026 ns
  after en rose, 6.8 ns before the ring's first edge). The divider's toggling with phi at half
  the supply is not a state that the product's starts reached in these runs (with en low after
  running, fb stayed at 0 V in the chained run); a watchdog that reads fb would take such a
  divider for a running DCO. tspc_div2 holds q on a floating node while its clock is high;
  whether a long stop can leave it at half the supply was not simulated.

## With freq_det's first hold and precharge (a transmission gate to a footer replica, a precharge comparator; signoff sim, schematic, 2026-12-21, ring5)

freq_det now holds vctrl near its operating point while en is low (a replica of the ring's footer
through a transmission gate, the charge kept) and precharges it at power-up (a comparator and a
pull-up), in place of the pull to 0 V (cells/freq_det.sp). The bench as committed: windows of 8 ns
(power-up), 7 ns (each en rise after running), 9 ns (the bias off), 12 ns (the latched start), 3 ns
(the step), the reference 10 ns after the last en rise, a 5 ps largest step; the seven points of
its rows one after the other (`signoff sim ... startup -j 1`), two ngspice at a time. Times in ns
from each case's event to a clock within 5 % for good; fb: the first edge after en rises, in ns
from en's edge; "none": not within 5 % and settled by the window's end.

| point (band, fine) | power-up | en low 2 ns | 8 ns | 32 ns | step | latched | bias off | fb's first edge, worst | settled at vdd (GHz) | no_start | one-core s | time points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C (2, 600) | 1.568 | 1.294 | 2.003 | 2.426 | 0.160 | 6.429 | 2.435 | 4.236 | 4.00777 | 0 | 88.4 | 22653 |
| ss 105 C (1, 507) | 3.414 | 0.369 | 0.231 | 1.510 | 0.133 | none | 4.385 | 4.771 | 4.02592 | 1 | 81.0 | 21314 |
| ff -40 C (4, 221) | 1.699 | 1.261 | 1.488 | 1.537 | 0.037 | 4.029 | 1.744 | 3.688 | 3.99544 | 0 | 105.5 | 24231 |
| tt -40 C (2, 600) | 2.953 | 1.249 | 2.106 | 2.348 | 0.138 | 6.328 | 2.485 | 4.213 | 3.97659 | 0 | 85.7 | 23005 |
| ss -40 C (1, 507) | 4.600 | 1.389 | 2.612 | 3.164 | 0.016 | none | 3.693 | 4.112 | 3.95279 | 1 | 82.9 | 22256 |
| tt 105 C (2, 685) | 2.860 | 0.295 | 0.182 | 0.836 | 0.024 | 6.437 | 1.252 | 4.220 | 4.00564 | 0 | 84.7 | 22174 |
| ff 105 C (4, 377) | 2.844 | 0.230 | 0.606 | 1.578 | 0.080 | 4.113 | 1.321 | 4.477 | 3.99664 | 0 | 85.3 | 23174 |

Every start from the bias off or with en low runs within 4.600 ns (the power-up at ss -40 C), and
fb's first edge comes within 4.771 ns of en's rise (the power-up at ss 105 C) against the
watchdog's 32 ns (WDOG.wd_quiet, 8 reference cycles). startup_time, startup_fb and their cold and
hot rows are met at every point; startup_misses misses at ss 105 C and startup_misses_cold at ss
-40 C, on the latched start alone: there the FLL brings vctrl down from 0.69 V too slowly, the
clock still 6.5 / 3.3 % (ss 105 C) and 8.5 / 3.2 % (ss -40 C) above its settled frequency over the
two halves of the window's last 2 ns, 10-12 ns after the start. The hold and the precharge act
while en is low and at power-up, not on a vctrl that is too high with en high. The 613.5
one-core seconds of the seven points are 10.2 one-core minutes (1.35 to 1.76 a point; the machine
shared with other runs), against 4.3 to 6.9 a point with the earlier schedule.

Before the windows were cut, with the same decks (8 ns windows, the reference 20 ns after the last
en rise) at 3 ps and at 5 ps: at tt t_run_ns 2.436 / 2.435 and every case's time within 8 ps,
the settled frequency 4.01070 / 4.01105 GHz, 37194 / 24499 time points, 128.6 / 99.0 one-core
seconds; fb's first edge up to 3.4 ns apart (t_fb_ns 3.848 / 4.432: one fb period is 4 ns, and
where the divider's count stood when the ring stopped moved with the step); at ss -40 C every
case's time within 7 ps and fb's first edges within 6 ps, 36930 / 24153 time points, 120.6 / 92.9
one-core seconds. The latched start at 8 ns was not settled at tt (halves +4.73 / +0.02 %) nor
within 5 % at ss -40 C (+80.6 / +58.7 %): its window is the limit and a reading.

Trial not kept: the bias-off start with a 7 ns window (with the windows above otherwise, 5 ps): at
ss 105 C its last 2 ns's halves read 3.95363 / 3.99932 GHz, 1.16 % apart, and the case had no time
(no_start 2); at 9 ns it runs in 4.385 ns.


## With freq_det's hold as built (its two comparators on vctrl; signoff sim, schematic, 2026-12-21, ring5)

freq_det's hold as built (cells/freq_det.sp: a window of two comparators on vctrl, a pull-up below
and a pull-down above a replica's level, while en is low and about 1.4 ns after it rises; a
power-up comparator for about 5 ns after the supply). The bench as committed (the windows above,
the step's now 6 ns), the seven points one after the other (`signoff sim ... startup -j 1`):

| point | power-up | en low 2 ns | 8 ns | 32 ns | step | latched | bias off | fb's first edge, worst | settled at vdd / after the step (GHz) | no_start | one-core s | time points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 1.831 | 0.276 | 1.285 | 1.859 | 0.113 | 6.427 | 2.477 | 4.294 | 4.01103 / 3.98116 | 0 | 89.6 | 23317 |
| ss 105 C | 4.001 | 0.222 | 0.943 | 0.641 | 0.047 | none | 4.486 | 4.853 | 4.02733 / 3.98671 | 1 | 82.0 | 21921 |
| ff -40 C | 1.465 | 0.731 | 1.538 | 1.379 | 0.148 | 4.001 | 0.676 | 3.661 | 3.99687 / 3.96695 | 0 | 107.6 | 24994 |
| tt -40 C | 2.502 | 0.482 | 1.651 | 1.002 | 0.013 | 6.335 | 2.496 | 4.202 | 3.97785 / 3.94429 | 0 | 103.5 | 23758 |
| ss -40 C | 4.158 | 0.364 | 1.911 | 2.698 | 0.074 | none | 3.664 | 3.652 | 3.95371 / 3.90912 | 1 | 95.7 | 22946 |
| tt 105 C | 3.174 | 0.354 | 1.518 | 1.977 | 0.188 | 6.436 | 1.819 | 4.275 | 4.00594 / 3.98086 | 0 | 90.0 | 22873 |
| ff 105 C | 3.159 | 1.961 | 1.913 | 1.390 | 0.123 | 4.113 | 0.870 | 3.569 | 4.00076 / 3.97451 | 0 | 94.1 | 23794 |

Every start from the bias off or with en low runs within 4.486 ns (the bias-off start at ss
105 C), fb's first edge comes within 4.853 ns of en's rise (the power-up at ss 105 C) against the
watchdog's 32 ns; startup_time, startup_fb and their cold and hot rows are met at every point.
The latched start with en high is still the FLL's alone: at ss 105 C and ss -40 C its last 2 ns's
halves read 4.28827 / 4.15837 GHz (+6.5 / +3.3 % of the settled 4.02733) and 4.29972 / 4.08780
GHz (+8.8 / +3.4 % of 3.95371), so startup_misses misses at ss 105 C and startup_misses_cold at
ss -40 C (no_start 1 there). 662.5 one-core seconds for the seven points, 11.0 one-core minutes
(1.37 to 1.79 a point; the machine shared with other runs).

Trial not kept: the step's window of 3 ns. On this freq_det the clock rose after the step to 0.95
vdd (by 1.6 % at ff -40 C, 1 ns readings 3.985, 4.037, 4.065, 4.026, 3.991, 3.971 GHz from the
step on) where on the first cut it fell (3.989, 3.958, 3.961, 3.966 GHz), and the 3 ns window's
last 2 ns read 4.0259 / 3.9712 GHz at ff -40 C, 1.37 % apart: no settled frequency after the step,
no time for the step case, no_start 1 there (every other case at the seven points the same to
the digit as in the table; 76.6 to 100.1 one-core seconds a point). At 6 ns the step case runs within 0.013 to 0.188 ns at every point.

Not run by this bench's runs on freq_det's hold: every other bench (tuning, pushing, fll, offset,
divider, model, loop, ripple), whose circuits hold freq_det too; the start-up bench with every
wire load doubled.
