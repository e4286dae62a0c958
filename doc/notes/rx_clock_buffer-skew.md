# rx_clock_buffer ck to ckb skew

The ckb path is an always-on transmission gate followed by one inverter, against the two inverters of the ck path. In the first cut (`signoff sim signoff/seaglass_rx.toml clock_buffer --corner tt`) ckb rose 8.2 ps before ck fell. The gate passes a falling ph quickly through its NMOS, so the ckb pull-up started early.

The ckb driver's pull-up was weakened to 14 fins against 24 in the pull-down, and two cross-coupled 6-fin inverters now pull ck and ckb together. The skew is 0.7 ps at tt and at most 3.5 ps at ss_hot.

| corner | skew |
|---|---|
| tt | 0.7 ps |
| ss_cold | 3.0 ps |
| ss_hot | 3.5 ps |
| ff_hot | 1.4 ps |
| ff_cold | 1.4 ps |

At the slow corners ckb rises after ck falls, which is the harmless direction, because the dummies then take their charge only once the switch is off. With doubled wire loads at ss_hot the skew grows to 8.9 ps in the same direction.
