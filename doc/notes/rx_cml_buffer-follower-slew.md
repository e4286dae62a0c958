# rx_cml_buffer follower slew into the real load

Each follower was loaded by a sink at 55 times the bias current (about 0.97 mA), and the real load is about 0.78 pF a side at tt and ss_cold (two tracking T/Hs with their 15 comparators, the holding T/Hs and 8 fF of wire). A falling output can only discharge at the sink current, about 1.25 mV/ps, so a full-swing step of 125 mV a side slews for most of a UI. On the buffer bench with the real load and the rail's dip, the ss_cold step of -120 mV to +120 mV settles to 2 mV in 150 ps rising and 162 ps falling, and one UI after the input crossing the output is still 5.3 mV and 6.3 mV short (8.2 mV at the hold node). These figures are from ngspice on this bench with the header that `signoff sim signoff/seaglass_rx.toml buffer --corner ss_cold` writes and the netlist of the schematic before this change.

More static sink current would cost about 2.5 mA a side for the slope that a 30 ps input edge asks, against 0.39 mA of room in the energy row.

## Fix tried

In the change tried, the sink is driven by the follower's own current. Each follower drain is fed from vdd through 60 ohm × rfac, and that drain is coupled to the gate of the same side's sink through 50 fF × cfac. The sink gate rests on the bias mirror through 40 kohm × rfac, so the static sink current is unchanged. When the output must fall, the follower's current drops, its drain rises and lifts the sink gate, and the sink pulls harder. When the output rises, the follower's drain falls and the sink lets go. At rest the follower carries the sink current, so the drain does not move and the gain has no low-frequency step. That loop also lowers the output impedance above about 30 MHz (48.5 ohm to 28.5 ohm at ss_cold).

Coupling the sink gate from the opposite side's CML drain was considered first. That path raises the gain above the coupling corner by about half of the follower gain, so a step leaves a tail with the 40 kohm time constant of several nanoseconds.

The 60 ohm costs about 65 mV of follower drain headroom at rest. Larger values (100 to 150 ohm) gave more loop gain but rang with the degeneration peaking (see the note on the degeneration overshoot), and a smaller follower (320 fins) lost gain and raised compression to 3.9 % at ss_cold.

## Results

Figures below are at the buffer output, the error taken one UI (125 ps) after the input's 50 % crossing, with the rail at 639.8 mV at the crossing at ss_cold. The after figures at ss_cold come from the signoff command itself, on the schematic with its estimated wire loads (0.15 fF × cfac a net in the cell, 8 fF × cfac of output wire and 6 fF × cfac × wire of hold wire in the bench). The design study behind the sizes ran the same deck with each slice's 15 comparators replaced by 340 fF × cfac a side, which matches the real load at tt (777 fF against 775 fF) and overstates it by 12 % at the slow corners.

| corner | settle rise / fall, before | settle rise / fall, after | error at 1 UI, before | error at 1 UI, after |
|---|---|---|---|---|
| ss_cold, real load | 150 / 162 ps | 127 / 117 ps | 5.3 / 6.3 mV | 2.08 / 1.68 mV |
| ss_hot, real load | 169 / 180 ps | transient failed at its first step | 7.3 / 8.2 mV | transient failed at its first step |
| ss_cold, stand-in | 172 / 188 ps | 87 / 88 ps | 8.7 / 10.3 mV | 1.5 / 1.1 mV |
| ss_hot, stand-in | 187 / 200 ps | 135 / 138 ps | 10.8 / 12.0 mV | 3.0 / 3.2 mV |

On the real load ss_cold settles a falling step within the UI and a rising step 2 ps after it, with 0.22 dB of peaking at the hold node, because the stand-in overstated the slow-corner load and 30 fF of degeneration is a little much there. ss_hot still misses the UI. There the limit is the pair's drain bandwidth (7.7 GHz at the output), not the output stage, as described in the note on the degeneration overshoot.

## rx_bias replica

rx_bias's common-mode replica (Rreplica, Mreplicatail, Mreplicafollow, Mreplicasink) models a follower whose drain sits on vdd. With that change the buffer's follower drain would sit about 65 mV lower, which moves the follower's gate-source voltage by a few millivolts through DIBL. To keep vcm tracking, the replica follower's drain would take a resistor of 60 ohm × rfac times the follower ratio (440 to 6 fins, about 4.4 kohm × rfac), and its sink needs no change because the sink's static current is unchanged.

## Status

The output stage above is not in the schematic yet. On the real load its transient fails at its first step at ss_hot (and on the stand-in at ff_hot and at ss_hot with wire = 2), for a cause not yet found, and ss_hot misses the UI on the pair's drain bandwidth whatever the degeneration. The buffer keeps its 55-finger followers and 0.967 mA sinks, and the buffer bench on the real load gives the before figures above at ss_cold and ss_hot. The lane's slow-corner eyes are met with the T/H reset alone (design note "rx_track_hold: reset of the hold node").
