# rx_ctle tail headroom

The first cut used tails of two stacked rvt devices (256 fins each) under a 240-fin slvt input pair. A DC sweep of the differential input at ss_cold (ss models, 0.665 V, 0 C, rfac 1.15) showed the gain rising by 7 % at +-250 mV, and the tail current was 6 % below the mirror ratio.

The source nodes sat at 0.17 V, and they follow the input, so on large signals one tail dropped into triode. Its output resistance fell, the degeneration shrank and the gain expanded. The stacked pair also needed more drain voltage than one device to saturate.

The tails are now single lvt devices of 480 fins, saturated above about 0.12 V, and the input pair grew to 360 fins so that it runs in weak inversion with a lower gate-source voltage. The source nodes now sit at 0.196 V at ss_cold, and the gain stays within +1.3 % (ss_cold) and -3.7 % (ff_hot) of its small-signal value at +-250 mV.
