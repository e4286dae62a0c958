# Flow: run time of the logic

Synthesis gives 33,312 cells and 3,660 µm² of cell area, the same netlist on revision aba366d and on the revisions after it up to the RTL's next change. Detailed routing is most of the flow's cost, and it is set by the cells' own pins rather than by congestion: global routing finds no overflow at any of the densities tried, and the first iteration of detailed routing leaves about 9,000 violations at 50 % or 35 % utilisation, with or without padding. The flow therefore runs the floorplan at 35 % utilisation (a die of 106.26 µm square instead of 89.56 µm) with PLACE_DENSITY 0.45, pads every cell by one site on each side, and lets detailed routing take the access points that global routing stored instead of searching them again (`-no_pin_access`).

## Stage times

Both runs used 4 OpenROAD threads. The earlier settings are timed in the CI run of aba366d, with eight jobs on the machine. The present settings are timed in the bench run `signoff sim signoff/seaglass_rx.toml flow --out /tmp/h2/flow_1` with the flow of revision da5c93d, with the machine shared with one or two other flow runs.

| stage | earlier settings, wall | CPU min | present settings, wall | CPU min |
|---|---|---|---|---|
| synthesis | 325 s | 4.1 | 223 s | 3.8 |
| floorplan | 28 s | 0.4 | 24 s | 0.5 |
| placement | 165 s | 3.7 | 89 s | 2.5 |
| clock tree and hold repair | 175 s | 4.1 | 135 s | 5.5 |
| global routing | 193 s | 8.6 | 30 s | 1.1 |
| detailed routing | 1,665 s | 103.8 | 1,281 s | 80.1 |
| finish | 90 s | 2.1 | 109 s | 2.5 |
| whole flow | 2,650 s | 127.0 | 1,902 s | 96.2 |

The bench printed cpu_minutes = 127.56 and 96.74, which add its two OpenSTA runs. Route violations were 0 in both runs. The slack at the slow corner moved from −15.705 to −16.349 ns and at the fast corner from −6.399 to −6.724 ns, because the larger die lengthens the wires of the paths that already miss (design note "Logic: timing in the kit's flow"). Hold slack stayed positive (0.063 ns slow, 0.013 ns fast). The peak memory of detailed routing was 11.3 GB against 9.9 GB before.

## Detailed routing by iteration

| iteration | earlier settings, violations left | CPU min | present settings, violations left | CPU min |
|---|---|---|---|---|
| pin access | | 7.3 | left out | |
| 0 | 9,404 | 24.9 | 8,921 | 25.9 |
| 1 | 2,162 | 28.6 | 1,618 | 27.4 |
| 2 | 1,810 | 19.8 | 1,213 | 14.7 |
| 3 | 84 | 10.2 | 37 | 6.5 |
| 4 and 5 | 16 | 1.2 | 9 | 0.4 |
| 6, stubborn tiles | 0 | 10.3 | 0 | 3.9 |

In the first iteration most violations are end-of-line keep-outs on M2 and spacing on M1 at the cells' pins, so the first two iterations cost about 53 CPU minutes at any density that was tried. The spare room of the larger die lets the second and third iterations clear more, and the stubborn tiles at the end are fewer.

## Runs that chose the settings

The runs below started from the synthesised netlist of one run of `tclsh flow/flow.tcl /tmp/h2/base 4 synth` on revision d04a2d4, with the settings changed and 2 OpenROAD threads each.

| run | settings | result |
|---|---|---|
| u35 | utilisation 35 %, PLACE_DENSITY 0.45 | global routing with no overflow (M2 at 35 % of its capacity, M3 at 32 %), pin access 200 s (6.6 CPU min) in global routing and 202 s (6.7) again in detailed routing, 9,067 violations after iteration 0 (24.5 CPU min) and 1,833 after iteration 1 (27.5), peak 10.2 GB; stopped in iteration 2 |
| u25 | utilisation 25 %, PLACE_DENSITY 0.35 | 3,735 violations at 70 % of iteration 0 (4,176 in u35), 10.7 GB; stopped to keep the machine's memory free |
| p35 | as u35, one site of padding in global and detailed placement, `-no_pin_access` | pin access in global routing 8 s, none in detailed routing, 2,011 violations at 30 % of iteration 0 (1,956 in u35); stopped |
| p30 | the present settings at utilisation 30 % and PLACE_DENSITY 0.40, 4 threads | core of 12,159 µm², violations 8,088, 1,546, 1,129, 23 and 0 after iterations 0 to 3 and the last, routing 1,198 s and 74.1 CPU min (detailed routing 73.0), peak 12.0 GB; finish and slack not run |

Padding leaves no two cells abutting, so pin access has few cell pairs to solve. Going to 30 % saved a further 7 CPU minutes of routing for a die about 8 µm wider, more memory and slack that was not measured, so 35 % was kept.

## Hazards

Detailed routing trusts the access points written by global routing. That holds only while no cell is added or moved after global routing's pin access, which is true while SKIP_INCREMENTAL_REPAIR = 1 and the kit has no antenna diode. When setup repair after global routing comes back (design note "Flow: timing repair on a design that misses by several periods"), remove `-no_pin_access` from DETAILED_ROUTE_ARGS, or detailed routing will not find access points for the new cells.

The hold repair after CTS takes about 110 s of the clock tree's stage. Most of its iterations work on the output ports bus_rdata, and its own worst hold figure stays near −170 ps (−176.8 ps on bus_rdata[4] in /tmp/h2/flow_1), although the routed design's hold slack is positive at both corners. A cap on those iterations would need a change to the post-CTS hook, which was not tried.

The flow is still about 2.4 times the 40 CPU minutes aimed for, and detailed routing's first two iterations alone are 53 of them.
