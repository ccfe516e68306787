# The detailed router's time: layer adjustment, placement density and skipped reports

**Seen:** the flow (flow/run.sh) spent most of its time in the detailed router: 22:29 of 33:15
of wall time at two threads (NUM_CORES=2, flow/run.sh into a folder of its own, 2026-12-21, this
machine shared with other runs: 1995 s of wall time, 3438 s of CPU), of which its pin access
2:16 and its iterations 19:45 (0th 6:09 with 1234 violations left, 1st 7:22 with 134, 2nd 4:08
with 114, 3rd 1:59 with 1, 4th 4 s with 0). The global route took 3:23 (its own pin access 2:24
of it). Each iteration's time follows the violations that the one before left: a violation
spread over the die makes the next iteration rework its whole region. Most of the 0th
iteration's violations were on M2 (eolKeepOut 402, recheck 203, shorts 99, end of line 55), where
the cells' pins are reached. The global route used 27 % of M2's and 21 % of M3's capacity as the
router saw it, with no overflow: the block is not congested as a whole.

**Cause:** the asap7 platform's fastroute.tcl hard-codes the global router's layer adjustment at
0.25 (each layer's capacity cut by a quarter, M2 to M7), so the global router packs the routes
onto M2 and M3, where the pins are, and the detailed router then mends what it packed there.
A larger adjustment spreads the routes onto M4 to M7 and leaves the lower layers room.

**What was tried** (each a full run at two threads into its own folder, from a copy of flow/ and
rtl/, CORE_UTILIZATION 40 unless said; wall and CPU of flow/run.sh including the two timing runs;
the detailed router's time from 5_2_route.log; slacks in ns from flow/sta.tcl, setup / hold at
slow, setup / hold at fast):

| trial | settings | wall s | CPU s | detailed router (its iterations) | 0th-iteration violations | final violations | slacks |
| --- | --- | --- | --- | --- | --- | --- | --- |
| base (as committed, 20c3f66) | adjustment 0.25 (platform), density 0.60, reports made | 1995 | 3438 | 22:29 (19:45) | 1234 | 0 | +0.4794 / +0.0430 / +0.6926 / +0.0184 |
| t1 | adjustment 0.50, density 0.60, reports skipped | 1710 | 2954 | 20:09 (17:22) | 945 | 0 | +0.4798 / +0.0436 / +0.6925 / +0.0176 |
| t2 | adjustment 0.50, density 0.50, reports skipped | stopped in the router's 1st iteration | | 0th iteration 6:04 (t1: 5:41) | 999 | not run | not timed |
| t3 | adjustment 0.70, density 0.60, reports skipped | 1362 | 2351 | 14:30 (11:47) | 1153 | 0 | +0.5117 / +0.0464 / +0.7175 / +0.0186 |
| t4 | adjustment 0.80, density 0.60, reports skipped | 494 (failed) | 719 | not reached | | | not timed: the global route ended congested |

In t3 the 0th iteration left more violations than in t1 (1153 against 945) and still took less
time (4:38 against 5:41), and the 1st iteration left 40 in place of 110 (5:52 against 7:04), the
2nd 20 in place of 63 (0:59 against 3:29): its violations were
fewer to mend where they sat (the global route used 50 % of M2 and M3, 44 % of M4 and 37 % of M5
as the router saw them, no overflow). t2's density of 0.50 left more violations than t1's 0.60 at
the same adjustment and took longer in its 0th iteration, so it was stopped there. In t4 the
global route at 0.80 used 47 to 78 % of M2 to M7 as it saw them, ended its 30 congestion
iterations with 1027 overflows (GRT-0116, 4:50 of the step) and the flow stopped: 0.70 is the
largest adjustment tried that routes, and between 0.70 and 0.80 nothing was tried. An earlier
trial (not kept, another commit) of 30 % utilisation with density 0.50 at the platform's 0.25
left 1041 first-iteration violations against 1234 at 40 % / 0.60, and 10:34 of CPU against
11:47: a lower density or utilisation gives less than the adjustment and makes the block larger.

The reports skipped (config.mk: SKIP_REPORT_METRICS, no IR-drop analysis, the final report step
ended before its images by flow/final_report_end.tcl): report_metrics at the floorplan,
placement, clock-tree and global-route steps cost about 100 s of the run at two threads (the
steps before routing 21 + 35 + 32 + 67 + 203 s in the base run against 12 + 16 + 13 + 45 + 178 s
in t1), and the final report step went from 50 s to 12 s. No bench reads them: the flow bench
reads 6_final.odb, .sdc, .spef and 5_2_route.json, make logic-power 6_final.v, .sdc, .spef, make
plot-layout 6_final.gds, all still written.

**Kept:** t3's settings (flow/config.mk: ROUTING_LAYER_ADJUSTMENT 0.70 through
flow/fastroute.tcl, CORE_UTILIZATION 40 and PLACE_DENSITY 0.60 as before, the reports skipped):
the flow at two threads in 1362 s of wall time and 2351 s of CPU against 1995 s and 3438 s (32 %
less wall time), the detailed router 870 s against 1349 s, 0 violations, and every slack at least
as large as before. The routed netlist is not the same as before (other placement, buffers and
wires): the logic's power from it (scripts/logic_power.py on t3's run, not committed) was
0.6454 mW against 0.6403 mW from the base run's netlist, both made the same way on this machine;
model/params/logic_power.txt, made from an older flow run, holds 0.7074 mW.

Not run: a trial of CORE_UTILIZATION alone at the larger adjustment, cell padding
(CELL_PAD_IN_SITES_*), and any run at eight threads or under signoff; the flow's databases have
come out the same to the byte at two and at eight threads before (signoff/oscsampclk.toml), so
the figures above stand for a run at eight threads, not its time.
