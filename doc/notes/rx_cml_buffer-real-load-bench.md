# rx_cml_buffer bench on the real load

The buffer bench now loads the buffer as the lane does: 8 fF × cfac of wire a side, two tracking T/Hs (ck high, ckr low) and two holding T/Hs (ck low), each with 6 fF × cfac × wire of hold wire and its 15 rx_comparator instances in reset, references on a 0.4 × vdd source. The load is measured differentially at 1 GHz (load_cap_ff, 775 fF at tt, 777 fF at ss_cold, with 383 fF behind each tracking T/H). A transient steps the input by the swing that gives ±125 mV out, with 30 ps edges, each crossing 136 ps after an aggressor edge, and prints the settling to 2 mV (settle_rise_ps, settle_fall_ps) and the error one UI after the crossing (step_error_rise_mv, step_error_fall_mv, and hold_error_* at a tracking T/H's hold node).

Several first versions of the deck failed:

| attempt | failure | what the deck does now |
|---|---|---|
| rx_package and rx_aggressor on the rail, as in the lane | no operating point at ss_cold after 13 minutes of transient operating point | a rail waveform (vrest plus vdip) with the shape of the package and aggressor at ss_cold, 28.7 mV down 70 ps after the edge, scaled with vdd |
| rx_bias for ibias and vcm | no operating point at ss_cold, trouble in its common-mode amplifier | ideal ibias of 20 uA / rfac and a 0.4 × vdd source for vcm |
| DC sweep for compression | the singular internal nodes of the T/H dummies send every sweep point to a transient operating point, 12 minutes and counting | a slow triangle on a third, unloaded copy inside the transient, up and down averaged |
| one comparator at m = 15 | 306 fF of load at tt against 775 fF for 15 instances | 15 instances |
| controlled sources to scale the step | the transient failed its first step at ss_hot | PWL sources with the swing as a parameter, set by alterparam after the AC run |

The rail shape was taken from the package and aggressor at ss_cold with a 200 ohm load, run alone in this deck by `signoff sim signoff/seaglass_rx.toml buffer --corner ss_cold` on a scratch version (minimum 636.3 mV at 69.5 ps after the word edge, against the lane's 637 mV).

With the new output stage the transient fails its first step at some corners (ss_hot at wire = 1 with the real load, ff_hot at wire = 1 and ss_hot at wire = 2 with the stand-in load), with gear integration, with a series resistor ahead of the coupling capacitor and when run again after a reset, while the operating point and the AC run pass. A failed transient leaves the step figures at zero and the compression unprinted, so the run fails. The cause was not found. It comes with the coupling capacitor and the bias resistor together: with 1 fF or with 1 kohm in their place the transient at ff_hot runs, and with 5 kohm or 10 kohm it fails at ss_hot.

## CPU cost

Most of the cost beyond the transient itself is in the two operating points, the AC run's and the transient's after the reset. The hold nodes of the holding T/Hs and the internal nodes of the T/H dummies leave the first Newton solve singular, so each point falls back to gmin stepping. With the Sparse solver that took 600 to 3,200 iterations a point (49 s at ss_hot), and with KLU alone the gmin stepping failed at tt and ss_cold before source stepping found the point. The deck now runs with `.options klu gminsteps=0`, which goes straight to source stepping and finds each point in 130 to 380 iterations (2 to 5 s). The operating points agree with the Sparse ones to within 0.3 mV, on the holding T/Hs' hold nodes only, and the load, rail dip, step and AC runs are unchanged.

The CPU time below is user plus system time from `/usr/bin/time -v` around `signoff sim signoff/seaglass_rx.toml buffer --corner CORNER`, on the bench before and after commit af839c5, with at most two runs at once.

| corner | before (CPU min) | after (CPU min) |
|---|---|---|
| tt | 2.26 | 1.75 |
| ss_hot | 3.35 | 1.64 |
| ss_cold | 2.46 | 1.94 |

Every printed figure is unchanged at its printed digits except those in the following table, and none moved by more than 0.03 %. The settling times did not move at all.

| corner | figure | before | after |
|---|---|---|---|
| tt | bw_ghz | 8.6865 | 8.6866 |
| tt | step_error_rise_mv | 3.503 | 3.5035 |
| tt | hold_error_rise_mv | 4.5389 | 4.5394 |
| tt | hold_error_fall_mv | 5.2454 | 5.2453 |
| tt | gain_compression_pct | 1.3388 | 1.3391 |
| ss_hot | vout_cm | 0.26782 | 0.26781 |
| ss_hot | step_error_rise_mv | 7.469 | 7.4692 |
| ss_hot | hold_error_rise_mv | 9.7119 | 9.7121 |
| ss_hot | gain_compression_pct | 3.1644 | 3.1646 |
| ss_cold | hold_error_fall_mv | 8.3685 | 8.3686 |

The earlier figure of 8.5 CPU minutes a corner was not reproduced, because the bench as committed before this change already took 2.3 to 3.4 CPU minutes on this machine. The time step (2 ps at most) and the `alterparam` and `reset` between the two runs were left as they were. The other corners and wire factors were not run.

## Settling with no step

The settling was taken at the last crossing into the 2 mV band, starting from the window's first instant, so an output that never stepped, or a transient that left the vectors empty, printed 0 ps and met the settling rows. The bench now takes the last instant at which the output lies outside its band in each window, and prints no settling where the output never left the band, so that run fails its rows. On revision d2e2d71 with this change the figures at ss_hot and ss_cold at wire = 1 and 2 are the same as before to the printed digit (106.78 / 95.901, 107.88 / 96.436, 121.36 / 112.87 and 123.22 / 114.3 ps, `signoff sim signoff/seaglass_rx.toml buffer --corner C`). A copy of the ss_cold deck with the step amplitude set to zero, run by hand with ngspice, printed both "never left its 2 mV band" lines and no settling figure. No project test runs the deck's measure on a signal of known answer.
