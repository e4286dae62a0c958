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

Performance
-----------

Every figure in this section comes from the CI run of revision 661a68d (``.ci/run`` on a clean clone, ``signoff run signoff/seaglass_rx.toml -j 8``, 2026-12-22), from the schematic with estimated wire loads and the mismatch seed alder, or from the model fed by that schematic's block runs where the table says so.
The specification's binding rows are a zero error count at every corner, a smallest eye of 40 mV at the slow corners, 20 dB of SNDR at the slow corners, the trim ranges and steps, 4 mV of offset and 2 % of gain mismatch after correction, 0.9 pJ/bit at typical, 20 mV of peak-distortion margin and convergence within 65,536 symbols.
The rows that are missed are listed with their reasons in the project's pending list.

Transistor lane
~~~~~~~~~~~~~~~

The whole lane (3,593 transistors) carries PRBS7 through the channel, the pads and the rail with its 500 MHz ripple, with the codes that the RTL found on the model.
The logic's capture flops are co-simulated in the deck, and the codes they took are replayed through the logic, which equalises and checks eight words (128 symbols, 256 bits) after start-up and sync.
A zero is 256 bits without error, not an error ratio, and the self-synchronising checker counts each wrong bit about three times.
The smallest eye is taken at the T/H output 2 ps before the comparators' strobe.

.. list-table::
   :header-rows: 1

   * - corner
     - errors / bits
     - errors, capture -150 / +150 ps
     - smallest T/H eye (mV)
     - energy (pJ/bit)
     - rail ripple (mVpp)
     - peaking code
     - model eye against the lane (%)
     - model margin against the lane (%)
   * - tt
     - 0 / 256
     - 0 / 0
     - 50.47
     - 0.585
     - 29.67
     - 2
     - 12.16
     - 10.33
   * - ss_hot
     - 0 / 256
     - 0 / 0
     - 43.27
     - 0.572
     - 28.98
     - 2
     - 2.03
     - 2.03
   * - ss_cold
     - 0 / 256
     - 0 / 0
     - 47.75
     - 0.454
     - 29.40
     - 1
     - 14.99
     - 12.59
   * - ff_hot
     - 0 / 256
     - 0 / 0
     - 48.12
     - 0.786
     - 29.50
     - 3
     - 5.82
     - 4.42
   * - ff_cold
     - 0 / 256
     - 0 / 0
     - 58.27
     - 0.631
     - 29.95
     - 2
     - 7.68
     - 7.36

Sub-ADC SNDR with a 3.87 GHz sine after correction (schematic, the four sub-ADCs with the trims that the RTL found on the model): 21.66 dB at ss_hot and 23.11 dB at ss_cold, against at least 20 dB.

Trims
~~~~~

The trim bench measures each sub-ADC ladder's offset and gain trims over the named seeds, with every code through the logic's own trim decoder (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - offset range (mV, at least 30)
     - offset step (mV, at most 2)
     - gain range (%, at least 10)
     - gain step (%, at most 0.5)
   * - tt
     - 35.566
     - 1.5172
     - 18.224
     - 0.3705
   * - ss_hot
     - 35.929
     - 1.5124
     - 17.928
     - 0.4157
   * - ss_cold
     - 33.925
     - 1.4674
     - 18.355
     - 0.3652
   * - ff_hot
     - 38.696
     - 1.6098
     - 17.596
     - 0.4319
   * - ff_cold
     - 36.122
     - 1.5434
     - 18.191
     - 0.3619

Correction and margin (model)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model trains the logic's bit-true copy from the untrimmed state on the block runs of each corner with eight named noise seeds, and each figure is the worst over the seeds, the margin taken at every seed's codes.
The margin is the worst eye at -0.1 and +0.1 UI after FFE and DFE, with every ISI pattern within ten symbols and each sample moved by 4.75 σ towards closing the eye ahead of the exact quantisation, referred to the T/H output by the main tap.
σ combines the front end's noise from ``.noise`` at the corner's temperature (from 0.76 mV rms at ss_hot to 1.12 mV rms at ff_cold at the T/H output, 0.01 to 0.02 mV lower at wire = 2), a stated comparator noise of 1.0 mV rms and a stated random jitter of 0.5 ps rms on each pattern's slope.
The 4.75 σ corresponds to an error ratio of about 1e-6 at each eye edge under Gaussian noise, which is an estimate and not a measured rate.

.. list-table::
   :header-rows: 1

   * - corner
     - offset after correction (mV, at most 4)
     - gain mismatch (%, at most 2)
     - convergence (symbols, at most 65,536)
     - peak-distortion margin (mV, at least 20)
   * - tt
     - 1.732
     - 3.069
     - 28848
     - 1.85
   * - ss_hot
     - 1.183
     - 2.570
     - 47280
     - 16.35
   * - ss_cold
     - 1.023
     - 2.131
     - 30896
     - 4.00
   * - ff_hot
     - 1.134
     - 2.778
     - 32944
     - -4.71
   * - ff_cold
     - 1.290
     - 0.454
     - 34992
     - 34.80

Front end
~~~~~~~~~

The pulse response at the T/H output at the trained peaking code and sampling time, from the model's pulse records of the same block runs (schematic, on reset-state stand-ins of the comparators), the worst over the eight seeds' codes.

.. list-table::
   :header-rows: 1

   * - corner
     - residual ISI (at most 0.12)
     - peak (mV, at most 150)
   * - tt
     - 0.0649
     - 116.68
   * - ss_hot
     - 0.0575
     - 89.73
   * - ss_cold
     - 0.0666
     - 117.19
   * - ff_hot
     - 0.0690
     - 108.30
   * - ff_cold
     - 0.0867
     - 147.64

The comparator holds its decision through reset and trips between 50 and 70 mV against a 60 mV reference at every corner (schematic).
The held value moves across a strobe, from just before it until the last of the 15 comparators has latched, by 18.61 mV at tt, 3.14 mV at ss_hot, 8.37 mV at ss_cold, 33.57 mV at ff_hot and 34.24 mV at ff_cold (sub_adc bench), against the 2 mV that the design review asks. It is a shrinking of the held difference by 5 to 20 % as the comparators' input channels form, which the gain trims carry.
Each T/H resets its hold node between the decision and its reconnection and leaves at most 0.39 mV of a 250 mV sample at wire = 1 (track_hold bench). Its tracking bandwidth behind the buffer with every slice's comparators as load is 6.16 GHz at ss_hot and 8.37 GHz at ss_cold, against the 12 GHz of the design review (track_hold bench).

Doubled wire loads
------------------

The wire factor scales the estimated load of each T/H output to its 15 comparators (6 fF × cfac × wire a side) and of each clock buffer output (8 fF × cfac × wire a phase).
The table gives every margin that the CI run measures at wire = 1 and 2 and its move, all from the CI run of 21e0a69 on the schematic with estimated wire loads (the lane and SNDR at the slow corners, the model at every corner).

.. list-table::
   :header-rows: 1

   * - margin
     - wire = 1
     - wire = 2
     - move
   * - smallest T/H eye, lane, ss_hot (mV)
     - 36.05
     - 34.44
     - -1.61
   * - counted errors in the judged bits, lane, ss_hot
     - 0
     - 0
     - +0
   * - errors with the capture moved -150 / +150 ps, lane, ss_hot
     - 0 / 0
     - 0 / 0
     -  
   * - energy, lane, ss_hot (pJ/bit)
     - 0.5706
     - 0.5782
     - +0.0076
   * - model eye against the lane, ss_hot (%)
     - 27.63
     - 29.08
     - +1.45
   * - model margin against the lane, ss_hot (%)
     - 27.63
     - 33.16
     - +5.53
   * - SNDR, ss_hot (dB)
     - 22.78
     - 21.66
     - -1.12
   * - smallest T/H eye, lane, ss_cold (mV)
     - 30.23
     - 20.03
     - -10.20
   * - counted errors in the judged bits, lane, ss_cold
     - 3
     - 6
     - +3
   * - errors with the capture moved -150 / +150 ps, lane, ss_cold
     - 3 / 3
     - 6 / 6
     -  
   * - energy, lane, ss_cold (pJ/bit)
     - 0.4547
     - 0.4616
     - +0.0069
   * - model eye against the lane, ss_cold (%)
     - 84.04
     - 173.01
     - +88.97
   * - model margin against the lane, ss_cold (%)
     - 68.94
     - 188.87
     - +119.93
   * - SNDR, ss_cold (dB)
     - 21.94
     - 21.29
     - -0.65
   * - peak-distortion margin, model, tt (mV)
     - 26.81
     - 29.86
     - +3.05
   * - peak-distortion margin, model, ss_hot (mV)
     - 20.00
     - 1.81
     - -18.19
   * - peak-distortion margin, model, ss_cold (mV)
     - 13.44
     - 32.89
     - +19.45
   * - peak-distortion margin, model, ff_hot (mV)
     - 20.00
     - 20.00
     - +0.00
   * - peak-distortion margin, model, ff_cold (mV)
     - 36.58
     - 28.84
     - -7.74

The blocks that read the wire factor were run on their own at wire = 1 and 2 (``signoff sim signoff/seaglass_rx.toml track_hold comparator clock_buffer --corner C --at wire=1,2`` at every corner, and the sub-ADC bench at ss_hot and ff_hot), on the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - block figure
     - corner
     - wire = 1
     - wire = 2
   * - T/H tracking bandwidth (GHz, 12 or more at the slow corners)
     - ss_hot
     - 12.54
     - 12.11
   * - T/H tracking bandwidth (GHz)
     - ss_cold
     - 14.08
     - 13.56
   * - T/H tracking bandwidth (GHz)
     - ff_hot
     - 11.81
     - 11.57
   * - held value moved across the strobe (mV, at most 2)
     - ss_hot
     - 4.91
     - 4.56
   * - comparator decision (ps after the strobe)
     - ss_hot
     - 45.54
     - 45.38
   * - comparator decision (ps after the strobe)
     - ff_cold
     - 30.89
     - 30.70
   * - comparator holds through reset and trips within its window
     - every corner
     - yes
     - yes
   * - ck to ckb skew (ps)
     - ss_hot
     - 3.55
     - 8.87
   * - ckc delay after the phase (ps)
     - ff_cold
     - 15.78
     - 15.20

The margin scan (``make margin-scan``, that is ``signoff sim signoff/seaglass_rx.toml lane sndr model track_hold comparator clock_buffer sub_adc --corner ss_hot,ff_hot --at wire=1,1.5,2,3`` on revision 494cd8e, whose circuits and benches are those of the CI run) gives every figure against the wire factor, from the schematic with estimated wire loads.
Its wire = 1 and 2 figures equal those of the CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - wire = 1
     - wire = 1.5
     - wire = 2
     - wire = 3
   * - counted errors in the judged bits, lane
     - ss_hot
     - 0
     - 6
     - 0
     - 3
   * - smallest T/H eye, lane (mV)
     - ss_hot
     - 36.05
     - 34.98
     - 34.44
     - 28.70
   * - energy, lane (pJ/bit)
     - ss_hot
     - 0.5706
     - 0.5745
     - 0.5782
     - 0.5855
   * - SNDR (dB)
     - ss_hot
     - 22.78
     - 22.79
     - 21.66
     - 21.47
   * - peak-distortion margin, model (mV)
     - ss_hot
     - 20.00
     - 20.00
     - 1.81
     - 20.00
   * - counted errors in the judged bits, lane
     - ff_hot
     - 0
     - 0
     - 0
     - 6
   * - smallest T/H eye, lane (mV)
     - ff_hot
     - 43.41
     - 43.46
     - 43.50
     - 40.73
   * - energy, lane (pJ/bit)
     - ff_hot
     - 0.7835
     - 0.7862
     - 0.7901
     - 0.7961
   * - SNDR (dB)
     - ff_hot
     - 21.46
     - 21.46
     - 21.46
     - 20.78
   * - peak-distortion margin, model (mV)
     - ff_hot
     - 20.00
     - 18.07
     - 20.00
     - 20.00

The margins do not fall steadily with the wire factor.
The lane at ss_hot errs at wire = 1.5 and not at wire = 2, and the model's margin drops by nearly a code step of 20 mV at single points.
Each wire factor trains its own codes on the model, and why the figures jump between neighbouring factors was not traced.
No block was resized for the doubled load yet.

IBIS and AMI views
------------------

The IBIS file of the receiver's input and the AMI receiver built from the C++ model are not built yet.

Plots
-----

The plots come from the CI run named above unless their own titles say otherwise, with their generators in the project's plot folder.

.. image:: plots/channel_loss.png

.. image:: plots/lane_eye_tt.png

.. image:: plots/lane_eye_ss_cold.png

.. image:: plots/training_tt.png

.. image:: plots/margin_scan_tt.png

.. image:: plots/margin_wire.png
