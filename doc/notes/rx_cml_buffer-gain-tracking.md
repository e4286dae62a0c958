# rx_cml_buffer: gain over the corners

The cursor at the T/H output runs from 93 mV at ss_hot to 135 mV at ff_cold (106 mV at tt), and the buffer's gain from 0.8 dB to 2.8 dB is most of that spread. Its common-mode loop holds the output at 0.4 × vdd through the tail current, so the loads have only 0.6 × vdd less the follower's VGS of headroom, 0.15 V at ss_hot, and the pair's gain is bounded by that headroom times gm/I.

Three trials moved the loop to a PMOS header above the loads and gave the pair constant-gm tails. The first ran out of common-mode range at ss_hot and lost bandwidth (11.9 GHz). A 480-fin pair with an RVT header brought the spread to 0.96 dB but compressed by 5 to 13 % and drew 0.6 mA more when hot. Temperature-flat tails gave 1.56 dB and 3.7 to 6.7 % of compression. None was adopted, because the constant-gm current holds the pair's gm only to ±13 % in moderate inversion. A gain setting from the logic, or another common-mode arrangement, is what is left.
