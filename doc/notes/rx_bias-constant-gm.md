# rx_bias constant-gm current for the CTLE

## Design

The ictle output now comes from a self-biased beta multiplier instead of the iref mirror. Two lvt NMOS of area ratio 8 (192 and 1536 fins) run in weak inversion at 10 uA a branch, with a 6 kohm resistor in the source of the larger one and a 1:1 PMOS mirror on top. The core current is ln(8) n kT/q over the resistor, so it rises with absolute temperature and follows 1/rfac. A weak-inversion pair biased from it has a gm close to ln(8)/R times the mirror ratio, which holds the CTLE's high-frequency gain over temperature. The ictle device is twice the core PMOS, which gives 20 uA at tt, and every PMOS sits over 0.15 V of source degeneration.

The start-up is a 500 kohm resistor that pulls a gate node high, a 2-fin rvt NMOS on that node that pulls the PMOS gate low, and an 80-fin NMOS on the core's NMOS gate that holds the node near 12 mV once the core runs. It draws 1.4 uA.

The ibuf and ilad0 to ilad3 outputs and vcm are unchanged. The ladders need a current whose product with a resistor is flat over temperature, and ibuf feeds only the buffer's follower sinks (see below).

## Cause

ictle used to be a mirror of the bench's 20 uA / rfac, which is flat over temperature. The CTLE mirrors it 30:1 into its tails, and its slvt input pair runs in weak inversion, so its gm fell by about 17 % from 25 C to 85 C. The pulse bench gave a T/H-output cursor of 119.0 mV at tt but 94.9 mV at ss_hot and 97.6 mV at ff_hot, against 125 mV wanted.

## Results

The bias bench prints these currents.

| corner | ictle before (uA) | ictle now (uA) | core and start-up (uA) | bias_own_ua |
|---|---|---|---|---|
| tt | 20.2 | 19.9 | 21.9 | 90.2 |
| ss_hot | 23.6 | 27.4 | 29.7 | 110.0 |
| ss_cold | 17.2 | 15.4 | 16.9 | 72.0 |
| ff_hot | 24.7 | 29.3 | 31.9 | 121.4 |
| ff_cold | 17.8 | 16.5 | 18.2 | 79.6 |

The bench's ictle_startup_ua figure comes from a second copy of the cell whose rail is swept up from 0 V in 1 % steps. It equals ictle_ua at every corner, so the core never stays in its zero-current state. A 100 us rail ramp at ss_cold also reached 15.4 uA. The current moves 5.4 % for 100 mV of supply at tt, and a 20-seed hand Monte Carlo at tt (delvtrand of 27 mV / sqrt(fins)) gave an ictle sigma of 3.5 %.

The pulse bench (`signoff sim signoff/seaglass_rx.toml pulse --corner <corner>`) gave these figures for the chosen peaking code.

| corner | cursor_mv before | cursor_mv after | isi_sum before | isi_sum after | peak_mv before | peak_mv after |
|---|---|---|---|---|---|---|
| tt | 119.00 | 118.71 | 0.1400 | 0.1406 | 135.66 | 135.41 |
| ss_hot | 94.94 | 101.08 | 0.1364 | 0.1312 | 107.89 | 114.35 |
| ss_cold | 127.62 | 123.47 | 0.1426 | 0.1441 | 145.82 | 141.26 |
| ff_hot | 97.55 | 101.20 | 0.2363 | 0.2515 | 120.60 | 126.65 |
| ff_cold | 147.94 | 144.52 | 0.1388 | 0.1351 | 168.47 | 164.04 |

## Remaining shortfall

ictle times rfac over absolute temperature is now within 4 % of its tt value at every corner, so the CTLE pair's gm holds. The cursor still gained only 6 mV at ss_hot. The CTLE's low-frequency gain is set by its load and degeneration resistors and does not move with gm, so the rest of the ss_hot and ff_hot loss must be found in the other blocks. At ff_hot the isi_sum rose from 0.236 to 0.252 on code 3, which needs a look from the CTLE side. The ff_cold cursor and peak_mv were already above their aims, and this change lowered them slightly.

The CTLE now draws 30 times ictle in each tail, which is about 1.76 mA in all at ff_hot against 1.2 mA at tt. Its output common mode is 30 to 40 mV lower at the hot corners than before, which the buffer sees as its input common mode.

## ibuf

ibuf was kept on the iref mirror. A hand run of the buffer bench at ss_hot with ibias raised by 20 % (what a constant-gm source would give at 85 C) added 0.43 mA, raised the bandwidth from 13.3 to 14.0 GHz and lowered the DC gain from 0.81 to 0.56 dB, so it would not raise the cursor.
