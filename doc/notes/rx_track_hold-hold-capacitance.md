# rx_track_hold hold capacitance against DR-2

DR-2 asks that the comparators' switched input charge move the held value by 2 mV or less. When the StrongARM tail turns on, about 20 fF per side of PMOS channel is assumed to form and draw its charge from the hold node. The held differential then scales by C / (C + 20 fF), where C is the hold node's capacitance in hold.

With the switch off and the dummy on, the hold node measures 177 fF at ss_cold, 193 fF at ss_hot and 201 fF at tt (AC at 0.28 V, fixture of 15 comparator gates included). A full-scale sample of 125 mV therefore moves by about 11 to 13 mV, and the common mode moves as well.

Meeting 2 mV with a capacitor alone takes about 1.2 pF per side. Behind the buffer's 40 ohm that gives a tracking bandwidth of about 2 GHz, so it is not an option. The explicit hold capacitor is kept at 5 fF, and the comparators' own gates hold the sample.

The part of the error that scales the signal is a gain error, which the ladder's gain trim (about +-19 %) can take up. What it can't take up is the common-mode step and any decision-dependent kickback. If the real comparator shows more than 2 mV, you need comparator inputs whose channel stays formed through reset, the other fix that DR-2 allows. Check it in the sub-ADC bench with the real comparators.

The comparator draft now cancels most of its kick with dummy PMOS devices on each input, and reports a settled move of 0.5 to 1.2 mV differential at 160 mV on a 200 fF hold node. That node is close to the 177 to 201 fF measured here.
