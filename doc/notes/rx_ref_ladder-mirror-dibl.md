# rx_ref_ladder: string current high at ff_hot

The first full corner run printed `step_mv = 22.10` at ff_hot against 20.73 at tt and 20.08 at ss_cold (`signoff sim signoff/seaglass_rx.toml ladder --corner ff_hot`). The string current is set by ratios from ibias, so the error came from the mirrors.

The NMOS mirror that feeds the gain bias diode had its drain at 0.53 V against 0.32 V on the ibias diode, which added 3.3 % through DIBL at ff_hot. The gain bias PMOS diode runs at 0.12 V of source-drain voltage while the DAC cells run at about 0.28 V, which added another 5.6 %.

A 33.3 k resistor (100 mV) now sits between the gain bias diode and its NMOS mirror, so the mirror drain is close to the ibias diode. The wide fixed device was trimmed by 3 % of its fins. The step is now 19.73 mV at ss_cold, 20.34 mV at tt and 21.66 mV at ff_hot. The remaining +8 % at ff_hot is inside the gain trim and is common to the four ladders.
