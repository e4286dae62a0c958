# rx_cml_buffer input pair headroom

With a 240-fin slvt input pair, the DC sweep at ff_hot showed 6.6 % gain compression at +-150 mV out for a 0.50 V input common mode, 15.4 % at 0.54 V and 1.6 % at 0.42 V.

The common-mode loop holds the drains at 0.28 V plus the follower's gate-source voltage, about 0.51 V at every corner. The slvt pair put its sources at 0.26 V, so the side whose drain falls had only about 0.14 V left at the peak and entered triode.

The pair is now rvt with the same 240 fins, which moves the sources down to 0.17 to 0.19 V. The buffer bench gives at most 3.1 % compression (ss_hot) at 0.50 V, and hand runs at ss_hot and ff_hot stay under 3.7 % for input common modes from 0.46 V to 0.56 V. Below 0.46 V the ss_hot bandwidth falls under 12 GHz (11.8 GHz at 0.44 V).
