# Flow: run time of the logic

The flow's settings were chosen from one timed run of the logic (run `/tmp/h3/run1`, revision 9dffd63 with the fixes of the notes on the word clock, 3 OpenROAD threads, the machine shared with four other runs). Synthesis gives 32,780 cells, 1,101 of them registers (DFFASRHQNx1), and 3,616 µm² of cell area, which the floorplan places in a core at 50 % utilisation.

| stage | wall time | CPU time | main parts |
|---|---|---|---|
| synthesis (Yosys, ABC area script) | 262 s | 4.4 min | one thread |
| floorplan | 48 s | 0.9 min | |
| placement | 330 s | 8.2 min | timing-driven global placement 167 s |
| clock tree | 307 s | 12.1 min | CTS 19 s, hold repair 85 s, the rest detailed placement and reports |
| global route | 340 s | 14.9 min | pin access 163 s |
| detailed route | stopped | more than 27 min | pin access again 203 s (10 CPU min), iteration 0 at 60 % after 291 s |

The run was stopped in the first iteration of detailed routing, so its routing time is taken from the bench run below, whose routing settings are the same.

Timing-driven placement and the flow's reports after each stage cost about 4 minutes of wall time here against a miss of several nanoseconds (design note "Logic: timing in the kit's flow"), so the flow now turns both off (GPL_TIMING_DRIVEN = 0, SKIP_REPORT_METRICS = 1). That took placement to 88 s (2.3 CPU min) and the clock tree to 118 s (4.1 CPU min) in the bench run. Pin access runs twice, once for global routing and once for detailed routing, about 3 minutes each on 3 threads.

In the bench run `signoff sim signoff/seaglass_rx.toml flow --out /tmp/h3/flow_1` on revision 2beda50 with 3 threads, synthesis took 242 s (4.1 CPU min), the floorplan 26 s (0.5), placement 88 s (2.3), the clock tree 118 s (4.1), routing 2,320 s (111.5 CPU min) and the last stage 88 s (2.0), 2,882 s and 124.5 CPU minutes in all (the bench printed cpu_minutes = 125.04). Global routing took 192 s of it, 167 s in pin access. Detailed routing needed 8.7 min (25.5 CPU min) for its first iteration, which left 9,322 violations, 10.6 min (31.0) for the second, which left 2,610, and 7.6 min (22.0) for the third, which left 2,143, before it ended with none, with 9.4 GB of memory at its peak. The die is 89.04 µm square. The whole flow is about three times the 40 CPU minutes aimed for, and detailed routing is 80 % of it. The picture doc/plots/flow_layout.png, made by doc/plots/flow_layout.py from that run's GDS, shows the routing layers M2 to M9 of the routed logic.
