Seaglass-rx datasheet
=====================

Seaglass-rx is the line-side receiver of a short-reach PAM4 optical module's DSP chip on the ASAP7 predictive kit.
It takes 8 GBd PAM4 (16 Gb/s) from the module's TIA through the module trace and the DSP package, equalises it with a CTLE and a CML buffer, samples it with four interleaved NMOS track-and-holds at 2 GS/s each, and quantises each sample with a 4-bit flash sub-ADC.
The SystemVerilog logic retimes the codes into a 500 MHz word of 16 symbols, equalises them with a three-tap FFE and a one-tap look-ahead DFE, and trims each sub-ADC's offset and gain in the background through current trims on its reference ladder.

It is a pre-layout design: every analog figure below comes from the schematic (leaf netlists from xschem) with the estimated wire loads and the named mismatch seed alder, or from the C++ model fed by the schematic's block simulations.
No layout is drawn, and no figure comes from an extracted layout.

Block diagram
-------------

.. code-block:: text

    TIA - channel - pads - rx_term - rx_ctle - rx_cml_buffer -+- rx_track_hold 0 - 15 x rx_comparator -+
                                                              +- rx_track_hold 1 - 15 x rx_comparator -+ thermometer codes
                                                              +- rx_track_hold 2 - 15 x rx_comparator -+ 4 x 15
                                                              +- rx_track_hold 3 - 15 x rx_comparator -+
    ph0..ph3 (2 GHz) - 4 x rx_clock_buffer     4 x rx_ref_ladder <- trim lines --+            |
    iref - rx_bias                                                               +-- rx_logic: capture, retiming,
    0.70 V - package - on-die rail                                                   FFE, DFE, correction, sequencer, PRBS

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply
     - 0.70 V ± 5 % (0.665 V at the slow corners, 0.735 V at the fast corners)
   * - junction temperature
     - 0 to 85 °C
   * - process corners
     - tt at 25 °C; ss and ff at 85 °C and at 0 °C, with resistors and capacitors at ± 15 %
   * - line rate
     - 8 GBd PAM4, 16 Gb/s
   * - input
     - 400 mVppd from the TIA into 100 Ω, level ratio 0.94, through 7 dB of loss at 4 GHz and 150 fF of pad and ESD a side
   * - sampling clocks
     - four 2 GHz phases, 125 ps apart, 50 % duty
   * - reference current
     - 20 µA into iref
   * - sub-ADC full scale
     - 320 mVppd at the track-and-hold output, one LSB of 20 mV

Analog ports
------------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - padp, padn
     - in
     - line input, terminated in 100 Ω with grounded-gate ESD
   * - ph0 .. ph3
     - in
     - sampling phases; track-and-hold k tracks while ph k is high and samples at its falling edge
   * - iref
     - in
     - 20 µA reference current for the constant-gm bias
   * - peak0, peak1
     - in
     - CTLE peaking code from the logic
   * - trim lines
     - in
     - 38 static lines a sub-ADC from the logic's trim decoder (15 gain unit lines, 3 gain bit lines, 7 offset unit lines and their complements, 3 offset bit lines and their complements)
   * - code0_1 .. code3_15
     - out
     - thermometer outputs of the 60 comparators, sub-ADC k captured on the rising edge of ph k+1

The logic's ports, registers, sequencer states and clocking are tabulated in the logic's own guide (``rtl/README.md``).
The register bus runs on the 500 MHz word clock, and every trim code, tap and the peaking code can be overridden through it.

Training
--------

After reset and the start bit the sequencer settles, tries the four CTLE peaking codes and keeps the best, acquires each sub-ADC's offset against mid-code and its gain against the mean of the four without decisions, and then adapts the FFE, the DFE and the trims by sign-sign votes over windows of 256 samples a sub-ADC until trims and taps hold still for eight windows.
An offset beyond the trim range, or a trim held at an end code while its votes still pass the threshold D, raises that sub-ADC's out-of-range flag.
A warm start loads stored codes through the register bus and goes straight to the PRBS check.

RESULTS_PLACEHOLDER
