# The flow's CPU: spinning OpenMP threads, pin access done twice, abutting cells

**Seen:** CI runs the flow twice (the flow bench and fault_layout's rerun), at eight threads beside
other benches: 2751 s and 2549 s of CPU (flow_runs.txt), of which global placement (3_3) 422 s at
248 %, global route (5_1) 321 s and the detailed router (5_2) 1621 s. At two threads on a quieter
machine the same flow took 2264 s (t0 below): eight threads cost a third more CPU for the same
databases (ORFS's sha1 of every step's .odb the same at two and at eight threads).

**Causes**, each found in the step logs:
- OpenMP threads spin while they wait. libgomp's threads spin before they sleep at every barrier
  and at every wait for work, unless OMP_WAIT_POLICY=PASSIVE. Global placement runs short
  parallel loops one after another (each Nesterov iteration), so at eight threads on a loaded
  machine its threads spin most of the time, and the spinning threads take the cores from the
  ones that work: steps 3_1 and 3_3 at eight threads took 584 and 620 s of CPU spinning (steps
  3_1 to 3_3 2:46 and 4:24 of wall time), 87 and 88 s with the passive policy (1:31 and 1:32;
  gN, gN2, gP, gP2 below).
- Pin access is done twice. The global route step runs pin_access (its own) and the detailed
  router runs its own again from the start on the same cells: 208 s and 232 s of CPU at two
  threads (t1), together a fifth of the flow. The access points that the global route step found
  are kept in the database (and brought up to date for the 23 hold buffers and the cells that its
  repairs add or move), so the router can take them (detailed_route -no_pin_access).
- Abutting cells make pin access dear. Pin access chooses the access points of a row of abutting
  cells together (4058 groups on this block); one site of room beside every cell
  (CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1) leaves groups of one or few cells (6495), and the pin
  access of the global route step took 35 to 44 s of CPU in place of 208 s.

**What was tried**, each into its own folder under /work/flowtrials (outside the repository),
2026-12-21, from commit 45151ea's flow/ and rtl/, on this machine (8 cores, one thread a core)
shared with other runs; wall and CPU (user + system) from `/usr/bin/time -v` of flow/run.sh
including the two timing runs; each step's CPU from its log ("Elapsed time ... CPU time"); the
detailed router's pin access and iterations from DRT-0267 of 5_2_route.log (CPU / wall, m:ss);
slacks in ns from flow/sta.tcl, setup / hold at slow, setup / hold at fast; the derate 5 % in
every run. A trial marked *from t1 at step S* copied t1's folder and reran the stock flow from
step S (t1's steps before S are byte for byte what any run of these settings makes; wall and CPU
are then t1's steps before S plus the rerun). Load: the machine's load average while the trial
ran.

| trial | settings | load | wall s | CPU s | 3_1 / 3_3 CPU | CTS | 5_1 grt (its pin access) | 5_2 drt (pin access; 0th / 1st / 2nd / 3rd iteration CPU) | violations after each iteration | slacks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| t0 | as committed (45151ea), 2 threads | 5-10 | 1777 | 2264 | 14 / 67 | 54 | 280 (3:36) | 1650 (4:02; 7:36 / 12:19 / 2:16 / 0:35) | 1153 / 40 / 20 / 0 | +0.5117 / +0.0464 / +0.7175 / +0.0186 |
| t1 | OMP_WAIT_POLICY=PASSIVE, 2 threads, beside t0 | 5-10 | 1780 | 2230 | 12 / 61 | 50 | 274 (3:28) | 1632 (3:52; 7:26 / 12:20 / 2:19 / 0:34) | 1153 / 40 / 20 / 0 | the same |
| t2 | as committed, 8 threads | 10-15 | 1356 | 3208 | 97 / 489 | 46 | 357 (4:42) | 2017 (4:46; 10:20 / 14:25 / 2:43 / 0:37) | 1153 / 40 / 20 / 0 | the same |
| t3 | OMP_WAIT_POLICY=PASSIVE, 8 threads | 4-10 | 737 | 2304 | 9 / 50 | 36 | 263 (3:24) | 1751 (3:37; 7:58 / 13:28 / 2:51 / 0:38) | 1153 / 40 / 20 / 0 | the same |
| gN, gN2 | steps 3_1 to 3_3 alone from t1's floorplan, 8 threads, default wait policy | 4-7 | 166, 264 | 598, 635 | 93 / 491, 92 / 527 | | | | | (3_3's .odb the same as t0's) |
| gP, gP2 | the same with OMP_WAIT_POLICY=PASSIVE, each run just after or before the other | 4-7 | 91, 92 | 102, 102 | 10 / 77, 16 / 72 | | | | | (the same) |
| tA | t1 + -no_pin_access, from t1 at 5_2, 2 threads | 10-15 | 1809 | 2200 | | | | 1624 (skipped; 9:27 / 13:57 / 2:35 / 0:31) | 1153 / 40 / 20 / 0 | the same; 6_final.v and 6_final.spef the same as t0's |
| tB | t1 + CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1, from t1 at 3_5, 2 threads | 4-10 | 1391 | 2139 | | 35 | 86 (0:35) | 1757 (0:36; 10:45 / 13:26 / 3:26 / 0:24) | 977 / 63 / 20 / 0 | +0.5086 / +0.0469 / +0.7147 / +0.0177 |
| tK | t1 + padding 1 + -no_pin_access, from t1 at 3_5, 2 threads, beside tK0 | 1.5-5 | 1006 | 1700 | | 54 | 111 (0:44) | 1298 (skipped; 8:04 / 10:44 / 2:04 / 0:15) | 977 / 63 / 20 / 0 | as tB |
| tK0 | t1 + -no_pin_access (tA again), from t1 at 5_2, 2 threads, beside tK | 1.5-5 | 1117 | 1908 | | | | 1353 (skipped; 9:20 / 10:03 / 2:04 / 0:30) | 1153 / 40 / 20 / 0 | as t0 |
| tF | as kept (e4c5981), full run, 2 threads, beside the signoff runs | 3-8 | 1242 | 2010 | 12 / 69 | 50 | 110 (0:43) | 1571 (skipped; 9:27 / 12:22 / 3:16 / 0:23) | 977 / 63 / 20 / 0 | as tB |
| signoff, first | as kept, `signoff sim ... flow --corner tt`, 8 threads | 3-8 | 630 | 1900 | | | | (10:11 / 10:34 / 2:55 / 0:19) | 977 / 63 / 20 / 0 | not timed: flow/run.sh was edited (a comment) while it ran, and bash, which reads a script as it runs, stopped at the timing runs |
| signoff | as kept (51db4c6), the same command | 1-8 | 652 | 2040 | 14 / 67 | 47 | 108 (0:44) | 1601 (skipped; 9:46 / 12:54 / 3:05 / 0:15) | 977 / 63 / 20 / 0 | as tB; every row met |

The router's iterations cost what the machine's load lets them: the same iterations on the same
layout took 22:39 of CPU in t1, 26:30 in tA (a heavier load) and 21:57 in tK0 (a lighter one), and
the 1st iteration ran at one core's worth (12:20 of CPU in 12:27 of wall time at two threads) in
t0 and t1 against 10:03 in 5:06 in tK0. Only trials run side by side compare in those steps
(t0 with t1, tK with tK0, gN with gP); what a setting removes (a pin access not run, a spin not
spun) compares across all.

t2 against t3 (the passive policy at eight threads, the rest as committed): 2304 s of CPU and
12.3 minutes against 3208 s and 22.6, every database the same; t3 ran at a lighter load, and the
placement pairs (gN, gP), run one just after the other at the same load, give the part that is
the policy's: 584 and 620 s against 87 and 88 s. At two threads the policy changes little (t1
against t0, side by side: 2230 s against 2264 s): two threads on eight cores seldom wait long.
With the padding the router's 0th iteration left fewer violations (977 against 1153) and its
iterations took about the same CPU as without it in a run beside it (21:07 against 21:57, tK and
tK0). The hold buffers: 422 at the tree and 5 at the global route step, against 428 and 23.

**Kept** (commits e4c5981 and 51db4c6): OMP_WAIT_POLICY=PASSIVE exported by flow/run.sh for every tool it
runs; CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 and DETAILED_ROUTE_ARGS with -no_pin_access (the
stock flow's other arguments restated) in flow/config.mk. The equivalent of the whole flow at two
threads, tK: 1700 s of CPU and 1006 s of wall time against t0's 2264 s and 1777 s (25 % less CPU;
tK ran at a lighter load, and tK0 beside it gives the load's share: its iterations took 21:57
against t1's 22:39 on the same layout, so at t1's load tK would take about 1740 s, 23 % less);
at eight threads the passive policy alone took 28 % off (t3 against t2). Full runs of the kept
settings: at two threads (tF) 2010 s of CPU and 1242 s of wall time, 11 % and 30 % less than t0,
though its router's iterations ran at a heavier load (25:28 of CPU against t0's 22:46); under
signoff at eight threads 2040 s and 652 s, against t2's 3208 s and 1356 s (36 % and 52 % less) and
CI's 2751 s of CPU (26 % less). The 5_2 database of tF and of the signoff run is the same to the
byte.

**The routed netlist changes** with the padding (other placement, 427 hold buffers against 451,
other wires: 6_final.v of 27763 lines against 27835); the passive policy and -no_pin_access leave every
database, the netlist and the parasitics as they were. model/params/logic_power.txt (made from an
older flow run) is not made again here.

**Not tried:** global placement neither routability- nor timing-driven (GPL_ROUTABILITY_DRIVEN,
GPL_TIMING_DRIVEN 0; set up, not run): with the passive policy steps 3_1 to 3_3 cost 60 to 100 s
of CPU, little left to gain. The global route step's repairs after routing
(SKIP_INCREMENTAL_REPAIR) cost 10 s of its wall time and insert the hold buffers that keep the
fast corner's hold slack (+0.0186 ns) above zero: not worth the risk. No argument of the router
was changed that would stop it sooner; its end iteration is the stock 64. Fewer threads than the
cores (NUM_CORES) would cut the CPU further (t0's 2264 s at two threads against t3's 2304 s at
eight, with the spinning gone) but lengthen the wall time; not changed here.
