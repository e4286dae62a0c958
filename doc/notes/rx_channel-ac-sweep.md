# rx_channel: two-point sweep

The first benches/channel_loss.sp swept `ac lin 2 2g 4g` and failed at every corner with `indexing a scalar`. ngspice-45 returns a single row for a linear sweep of two points, so the 4 GHz point did not exist. The bench now sweeps three points from 2 to 4 GHz and reads the first and last, which fall exactly on 2 and 4 GHz.
