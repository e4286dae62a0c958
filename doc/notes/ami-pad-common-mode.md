# AMI: pad run without the channel's DC blocks

The first pad run drove the pads from the TIA's 2 x 50 ohm straight onto padp and padn, with the channel taken out. The sources sit at 0 V, so at the operating point they pulled both pads down against the termination's 50 ohm to its centre tap, and the CTLE's input pair left its bias. A 0.1 V step at the pads moved the tracking T/H output by 1.2 mV at tt, where the pulse records give a cursor near 100 mV. The front end fitted to that run gave the AMI receiver a cursor of 1.6 mV and an eye of -4.3 mV against the lane's 55.48 mV (the AMI comparison run on its own on the parameter file and codes of `signoff sim signoff/seaglass_rx.toml lane --corner tt` at revision c351465, with the stand-in IBIS pin of the tests).

## Fix

The pad run keeps the channel's two 10 nF DC blocks between the sources and the pads, as the lane has them, so the pads sit at the termination's own common mode. The blocks with the 200 ohm loop give a 1 us time constant, which leaves the 1.8 ns record flat. The same development run then gave a cursor of 106.9 mV and an AMI eye of 54.39 mV, 1.97 % from the lane's.
