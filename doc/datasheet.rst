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
     - 320 mVppd at the track-and-hold output at tt (one LSB of 20 mV). It follows the ladder resistors at the other corners.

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

Logic ports
-----------

The logic is synthesisable SystemVerilog with ``rx_logic`` as its top.
Sub-ADC k is captured on the rising edge of ph[(k+1) mod 4], 375 ps after its sampling edge, and everything after the retiming runs on the word clock.

.. list-table::
   :header-rows: 1

   * - port
     - width
     - direction
     - function
   * - ph
     - 4
     - in
     - 2 GHz phases, ph[k] rising 125 ps × k after ph[0]
   * - reset_n
     - 1
     - in
     - asynchronous reset, active low
   * - therm0 .. therm3
     - 15 each
     - in
     - comparator outputs of sub-ADC k, bit j high above threshold j
   * - bus_addr
     - 8
     - in
     - register address
   * - bus_wdata
     - 16
     - in
     - write data
   * - bus_write
     - 1
     - in
     - write strobe, one word-clock cycle
   * - bus_rdata
     - 16
     - out
     - addressed register
   * - word_clock
     - 1
     - out
     - 500 MHz word clock, ph[0] divided by four, which also clocks the bus
   * - peak
     - 2
     - out
     - CTLE peaking code in use
   * - trim_lines
     - 152
     - out
     - ladder lines, line i of sub-ADC k at bit 38k + i
   * - phase_code
     - 6
     - out
     - sampling phase code for the clock generator
   * - state
     - 4
     - out
     - sequencer state
   * - flags
     - 8
     - out
     - status bits 4 to 11
   * - lock
     - 1
     - out
     - high in LOCK and CHECK

Registers
---------

The register bus runs on the word clock, and a bus write wins over a load by the logic in the same word.
A write to a code loads its working value, and the logic moves it from there unless its override bit is set.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - bits
     - reset
   * - 0x00
     - control
     - 0 start, 1 warm, 2 override_peak, 3 override_trims, 4 override_taps, 5 clear (write only, one word), 6 invert (the decisions go to the PRBS checker as 3 − a, for a swapped input pair)
     - 0
   * - 0x01
     - status
     - [3:0] state, [7:4] range flags of sub-ADC 3 .. 0, 8 time-out, 9 occupancy, 10 PRBS sync, 11 sync time-out (read only)
     - 0
   * - 0x02
     - peak
     - [1:0] peaking code
     - 0
   * - 0x03
     - phase
     - [5:0] sampling phase code
     - 0
   * - 0x04 .. 0x07
     - offset k
     - [5:0] two's complement
     - 0
   * - 0x08 .. 0x0B
     - gain k
     - [6:0] offset binary
     - 64
   * - 0x0C
     - c_pre
     - [9:0] signed, Q8
     - 0
   * - 0x0D
     - c_main
     - [8:0] unsigned, Q8
     - 256
   * - 0x0E
     - c_post
     - [9:0] signed, Q8
     - 0
   * - 0x0F
     - c_dc
     - [13:0] signed
     - 0
   * - 0x10
     - h
     - [11:0] signed
     - 0
   * - 0x11
     - threshold D
     - [7:0]
     - 32
   * - 0x12
     - time-out
     - [9:0] windows
     - 224
   * - 0x13, 0x14
     - errors
     - low and high 16 bits (read only)
     - 0
   * - 0x15, 0x16
     - bits
     - low and high 16 bits (read only)
     - 0
   * - 0x17
     - lock words
     - [15:0] words from leaving RESET to LOCK (read only)
     - 0

The invert bit serves an input pair swapped on the board.
The sequencer finds it by itself: when the PRBS checker has not synchronised 64 words (1,024 symbols) into CHECK, it inverts the bit once, and when the checker is still out of sync 64 words later it raises the sync time-out and stops there.
An input that the logic cannot decode therefore ends with the sync time-out set, never in LOCK alone, and writing clear drops the flag and starts the hunt again.
The sequencer's states, the lock rule and the trims' gears are described in the logic's own guide.

Training
--------

After reset and the start bit the sequencer settles, tries the four CTLE peaking codes and keeps the best, acquires each sub-ADC's offset against mid-code and its gain against the mean of the four without decisions, and then adapts the FFE, the DFE and the trims by sign-sign votes over windows of 256 samples a sub-ADC until the taps have held still for eight windows and the trims for sixteen, four of their decisions, so that a trim still walking keeps the training going.
In TRAIN an offset steps when its vote sum passes 12.5 % of its samples (D) and a gain when its excess over the mean of the four passes 6.25 % (2 D).
The trims' votes skip every symbol whose error is less than 16 from its level (in units where the inner levels lie at ±1024), because one step of an FFE tap can flip the sign of such a symbol's error and a trim step leaves its code as it is; the taps vote on every symbol.
On lock the trims shift to a middle gear, in which each trim decides once every 1,024 samples of its sub-ADC, and 64 windows (16,384 symbols) later to a slow gear, in which it decides once every 4,096 samples.
In both an offset steps at the same 12.5 % (4 D and 16 D) and a gain at 12.5 % (16 D and 64 D), twice the share of TRAIN, so the slower gears hold the gains where the training left them; a gain that drifts after training is corrected once its excess passes that share, which can hide about 1.8 % of gain mismatch.
An offset beyond the trim range, or a trim held at an end code while its votes still pass the threshold D, raises that sub-ADC's out-of-range flag.
A warm start loads stored codes through the register bus and goes straight to the PRBS check.

Performance
-----------

Every figure in this section comes from the schematic with estimated wire loads and the mismatch seed alder, or from the model fed by that schematic's block runs where the table says so.
The lane, model and SNDR figures come from ``signoff sim signoff/seaglass_rx.toml lane model sndr model_samples logic -j 8`` on revision 676a993 (2026-12-24), which holds the trims' present votes, lock rule and gears, the trim figures from the CI run of revision ed5fa81 (``.ci/run`` on a clean clone, ``signoff run signoff/seaglass_rx.toml -j 8``, 2026-12-24), the sub-ADC figures from the CI run of revision aba366d (2026-12-22), and the block figures of the front end from ``signoff sim signoff/seaglass_rx.toml BENCH --corner C`` on revision 7ddced8, whose circuits are the same.
The specification's binding rows are a zero error count at every corner, a smallest eye of 40 mV at the slow corners, 20 dB of SNDR at the slow corners, the trim ranges and steps, 4 mV of offset and 2 % of gain mismatch after correction, 0.9 pJ/bit at typical, 20 mV of peak-distortion margin and convergence within 65,536 symbols.
The convergence row is judged on the trims themselves, read from the training's trace, and not on the lock time, which the trims outlast (see "Correction and margin"). It is met at every corner with the mismatch seed alder, by 27,904 symbols at the latest, and at tt and ff_cold with the nine mismatch seeds birch, cedar, elm, maple, oak, rowan, spruce, yew and aspen, by 53,504 symbols at tt (oak) and 48,384 at ff_cold (elm). The other corners have not been run with those seeds.
The rows that are missed are listed with their reasons in the project's pending list.

Transistor lane
~~~~~~~~~~~~~~~

The whole lane carries PRBS7 through the channel, the pads and the rail with its 500 MHz ripple, with the codes that the RTL found on the model.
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
     - AMI eye against the lane (%)
   * - tt
     - 0 / 256
     - 0 / 0
     - 55.49
     - 0.803
     - 29.61
     - 1
     - 0.40
     - 0.40
     - 1.75
   * - ss_hot
     - 0 / 256
     - 0 / 0
     - 44.75
     - 0.803
     - 28.92
     - 2
     - 5.01
     - 5.01
     - 7.85
   * - ss_cold
     - 0 / 256
     - 0 / 0
     - 53.66
     - 0.626
     - 29.34
     - 1
     - 4.03
     - 1.64
     - 7.98
   * - ff_hot
     - 0 / 256
     - 0 / 0
     - 49.06
     - 1.075
     - 29.55
     - 2
     - 2.85
     - 2.85
     - 17.87
   * - ff_cold
     - 0 / 256
     - 0 / 0
     - 62.48
     - 0.846
     - 29.93
     - 1
     - 2.13
     - 2.55
     - 1.97


Only the typical corner is held to the energy row, and the lane's energy rises to 1.075 pJ/bit at ff_hot, where the buffer's bias current is highest.

Sub-ADC SNDR with a 3.87 GHz sine after correction (schematic, the four sub-ADCs with the trims that the RTL found on the model): 22.48 dB at ss_hot and 23.76 dB at ss_cold, against at least 20 dB.

Trims
~~~~~

The trim bench measures each sub-ADC ladder's offset and gain trims over the named mismatch seeds alder, birch, cedar and elm, with every code through the logic's own trim decoder (schematic), and gives the worst.


.. list-table::
   :header-rows: 1

   * - corner
     - offset range (mV, at least 30)
     - offset step (mV, at most 2)
     - gain range (%, at least 10)
     - gain step (%, at most 0.5)
   * - tt
     - 35.566
     - 1.5439
     - 18.224
     - 0.3999
   * - ss_hot
     - 35.929
     - 1.5358
     - 17.928
     - 0.4233
   * - ss_cold
     - 33.925
     - 1.4956
     - 18.355
     - 0.4017
   * - ff_hot
     - 38.696
     - 1.6332
     - 17.596
     - 0.4375
   * - ff_cold
     - 36.122
     - 1.5708
     - 18.191
     - 0.3956


Correction and margin (model)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model trains the logic's bit-true copy from the untrimmed state on the block runs of each corner with eight named noise seeds, and each figure is the worst over the seeds, the margin taken at every seed's codes.
The margin is the worst eye, taken about the logic's slicer, at -0.1 and +0.1 UI from the instant where the lane samples (the trained phase plus the clocked shift), after FFE and DFE, on the model's own held-value equation with its clocked gain, slew, offset and memory, with every ISI pattern within ten symbols and each sample moved by 4.75 σ towards closing the eye ahead of the exact quantisation, referred to the T/H output by the main tap.
σ combines the front end's noise from ``.noise`` at the corner's temperature, a stated comparator noise of 1.0 mV rms and a stated random jitter of 0.5 ps rms on each pattern's slope.
The 4.75 σ corresponds to an error ratio of about 1e-6 at each eye edge under Gaussian noise, which is an estimate and not a measured rate.
Each opening is twice the distance from the slicer to the nearer of the two levels' worst values, because the logic decides at the slicer. The margin reads 19.77 mV at tt and misses at every corner. At ss_hot and ff_cold the slicer lies 7.08 and 8.41 mV off the worst eye's middle, where c_main places it at the mean |x| of the levels, at ss_cold the enumerated cursors take 40.70 of 63.90 mV at +0.1 UI, and at ff_hot the slicer lies on a code. The gain mismatch meets 2 % at tt and ss_hot with the mismatch seed alder and misses at ss_cold and ff_cold; with other mismatch samples it misses at tt and ss_hot as well, by up to 4.216 % at tt over the nine seeds of the model_samples bench (spruce) and 2.647 % at ss_hot over the six seeds of the gain_samples bench (acacia). Both are listed as unmet, and the README tabulates the margin's terms at every corner.
The convergence is the symbol count from the start bit after which every offset and gain trim stays within one code of the range that it covers over the second half of a training of 262,144 symbols, read from the training's trace. The lock time, at which the sequencer enters LOCK, is given beside it. The figures come from the model bench in the ``signoff sim`` run of revision 676a993.
In the same run the model_samples bench, on the block runs of the nine mismatch seeds at tt and ff_cold, gave a convergence of at most 53,504 and 48,384 symbols, offsets within 2.264 and 2.298 mV and gains within 4.216 % (spruce) and 7.716 % (elm), over the same eight noise seeds.
The gain_samples bench, on the block runs of the mismatch seeds acacia, quince, hemlock, ebony, rosewood and tamarind at ss_hot with the same eight noise seeds, gave gains within 2.647 % (acacia), in the ``signoff sim`` run of revision 361497d, whose logic is that of 676a993.


.. list-table::
   :header-rows: 1

   * - corner
     - offset after correction (mV, at most 4)
     - gain mismatch (%, at most 2)
     - convergence (symbols, at most 65,536)
     - lock time (symbols)
     - peak-distortion margin (mV, at least 20)
     - noise factor at which the worst eye closes
   * - tt
     - 1.009
     - 1.506
     - 24832
     - 28848
     - 19.77
     - 7.14
   * - ss_hot
     - 0.7278
     - 1.29
     - 21760
     - 28848
     - -20.12
     - 2.07
   * - ss_cold
     - 0.5657
     - 3.253
     - 27904
     - 32944
     - -2.89
     - 0.00
   * - ff_hot
     - 1.155e-14
     - 3.331e-14
     - 20736
     - 24752
     - -0.15
     - 0.00
   * - ff_cold
     - 1.465
     - 3.515
     - 27904
     - 32944
     - -9.86
     - 3.85

At ff_hot every symbol of each level reads one code in all four sub-ADCs, so the noiseless level fit behind the offset and gain figures returns the same line for all four and reads 1e-14, while the gains differ by 4.06 % through the thresholds. These two figures at ff_hot are not a measured match.

In the same run the model's bit-true PRBS checker counted no error in about 470,000 bits a seed at tt, ss_hot, ss_cold and ff_cold, but 0 to 45 errors in 472,682 bits at ff_hot (27, 33, 0, 33, 36, 36, 45 and 0 over the eight seeds), which with the checker counting each wrong bit about three times is an estimated error ratio of about 3e-5 with the stated noise and jitter. Every wrong decision is an outer symbol of sub-ADC 3 read as code 10 and decided inner. The front end there uses about half the flash's full scale, every level reads one code, and c_main (409) places the slicer just above code 10, which the margin of -0.15 mV at ff_hot now shows. It is listed as open.

Front end
~~~~~~~~~

The pulse response at the T/H output at the trained peaking code and sampling time, from the model's pulse records of the same block runs (schematic, on reset-state stand-ins of the comparators), the worst over the eight seeds' codes.


.. list-table::
   :header-rows: 1

   * - corner
     - residual ISI (at most 0.12)
     - peak (mV, at most 150)
   * - tt
     - 0.0440
     - 109.71
   * - ss_hot
     - 0.0647
     - 95.17
   * - ss_cold
     - 0.0826
     - 122.93
   * - ff_hot
     - 0.0609
     - 102.34
   * - ff_cold
     - 0.0466
     - 130.69


The buffer drives four slices, each a T/H with its 15 comparators, about 0.8 pF a side of which two slices track at a time.
The buffer bench steps it by a full swing of ±125 mV at its output on the rail's dip after an aggressor edge, and the track_hold bench measures the T/H's bandwidth behind the buffer. The buffer bench at ss_hot ran on revision 9eff9ab, whose buffer, T/H, comparator and bench are those of 7ddced8, and it was not run at ff_hot.


.. list-table::
   :header-rows: 1

   * - corner
     - buffer settling to 2 mV, rise / fall (ps, at most 125 at the slow corners)
     - buffer current (mA)
     - T/H tracking bandwidth (GHz, at least 12 at the slow corners)
     - sample left by the T/H reset, of 250 mV (mV)
     - held value moved across a strobe (mV, at most 2)
     - last comparator latched after ck falls (ps)
   * - tt
     - 101.4 / 100.3
     - 7.923
     - 15.72
     - 0.014
     - 19.23
     - 57.7
   * - ss_hot
     - 106.8 / 95.9
     - 8.767
     - 14.00
     - 0.596
     - 2.67
     - 75.6
   * - ss_cold
     - 121.4 / 112.9
     - 6.605
     - 14.81
     - 0.274
     - 7.52
     - 69.0
   * - ff_hot
     - not run
     - not run
     - 15.34
     - 0.004
     - 33.76
     - 50.7
   * - ff_cold
     - 100.0 / 102.4
     - 7.272
     - 15.45
     - 0.002
     - 34.71
     - 47.1


The comparator holds its decision through reset and trips between 50 and 70 mV against a 60 mV reference at every corner (schematic).
The held value moves across a strobe, from just before it until the last of the 15 comparators has latched, by more than the 2 mV that the design review asks at every corner. It is a shrinking of the held difference by 5 to 20 % as the comparators' input channels form, which the gain trims carry.

Energy by block
~~~~~~~~~~~~~~~

The block benches at tt (revision 7ddced8) give each block's share at 0.70 V and 16 Gb/s.


.. list-table::
   :header-rows: 1

   * - block
     - bench figure at tt
     - pJ/bit
   * - rx_term centre tap
     - 10.03 µA
     - 0.0004
   * - rx_bias
     - 90.23 µA
     - 0.0039
   * - rx_ctle
     - 1.179 mA
     - 0.0516
   * - rx_cml_buffer with followers
     - 7.923 mA
     - 0.3466
   * - 60 comparators at 2 GS/s
     - 45.96 fJ a decision
     - 0.3447
   * - four ladders with trims
     - 144.31 µA each
     - 0.0253
   * - four clock buffers
     - 301.5 µA each
     - 0.0528
   * - sum
     - 
     - 0.8253


The lane at tt draws 0.8029 pJ/bit from the IP's own supply branch, against 0.9 pJ/bit. The 0.6 pJ/bit stretch row is missed, because the buffer's output stage for the real load draws 5.07 mA more than the old followers.

Doubled wire loads
------------------

The wire factor scales the estimated load of each T/H output to its 15 comparators (6 fF × cfac × wire a side), of each clock buffer output (8 fF × cfac × wire a phase) and of the T/H's and comparators' own nets.
The table gives every margin at wire = 1 and 2 and its move, from the schematic with estimated wire loads (the lane and SNDR at the slow corners, the model at every corner), all from ``signoff sim`` on revision 7ddced8 and its margin scan.


.. list-table::
   :header-rows: 1

   * - margin
     - wire = 1
     - wire = 2
     - move
   * - smallest T/H eye, lane (mV), ss_hot
     - 44.75
     - 44.92
     - +0.17
   * - counted errors in the judged bits, lane, ss_hot
     - 0
     - 0
     - +0
   * - energy, lane (pJ/bit), ss_hot
     - 0.8028
     - 0.8102
     - +0.0074
   * - model eye against the lane (%), ss_hot
     - 5.01
     - 5.41
     - +0.40
   * - model margin against the lane (%), ss_hot
     - 5.01
     - 5.41
     - +0.40
   * - SNDR (dB), ss_hot
     - 22.82
     - 21.50
     - -1.32
   * - errors with the capture moved -150 / +150 ps, lane, ss_hot
     - 0 / 0
     - 0 / 0
     - 
   * - smallest T/H eye, lane (mV), ss_cold
     - 53.66
     - 54.06
     - +0.40
   * - counted errors in the judged bits, lane, ss_cold
     - 0
     - 0
     - +0
   * - energy, lane (pJ/bit), ss_cold
     - 0.6261
     - 0.6341
     - +0.0080
   * - model eye against the lane (%), ss_cold
     - 4.03
     - 4.52
     - +0.49
   * - model margin against the lane (%), ss_cold
     - 1.64
     - 3.36
     - +1.72
   * - SNDR (dB), ss_cold
     - 23.76
     - 22.35
     - -1.41
   * - errors with the capture moved -150 / +150 ps, lane, ss_cold
     - 0 / 0
     - 0 / 0
     - 
   * - peak-distortion margin, model, tt (mV)
     - 20.00
     - 20.00
     - +0.00
   * - peak-distortion margin, model, ss_hot (mV)
     - 0.00
     - 20.00
     - +20.00
   * - peak-distortion margin, model, ss_cold (mV)
     - 0.47
     - 0.31
     - -0.16
   * - peak-distortion margin, model, ff_hot (mV)
     - 0.00
     - 0.00
     - +0.00
   * - peak-distortion margin, model, ff_cold (mV)
     - 8.05
     - 10.38
     - +2.33


The blocks that read the wire factor, at wire = 1 and 2 on their own benches (schematic with estimated wire loads):


.. list-table::
   :header-rows: 1

   * - block figure
     - corner
     - wire = 1
     - wire = 2
   * - T/H tracking bandwidth (GHz)
     - tt
     - 15.72
     - 15.43
   * - buffer settling, rising step (ps)
     - tt
     - 101.4
     - 102.6
   * - held value moved across the strobe (mV)
     - tt
     - 19.23
     - 19.94
   * - comparator decision (ps after the strobe)
     - tt
     - 36.15
     - 35.95
   * - ck to ckb skew (ps)
     - tt
     - 0.72
     - 3.76
   * - ckc delay after the phase (ps)
     - tt
     - 20.19
     - 19.41
   * - T/H tracking bandwidth (GHz)
     - ss_hot
     - 14.00
     - 13.66
   * - buffer settling, rising step (ps)
     - ss_hot
     - 106.8
     - 107.9
   * - held value moved across the strobe (mV)
     - ss_hot
     - 2.67
     - 3.50
   * - comparator decision (ps after the strobe)
     - ss_hot
     - 45.54
     - 45.38
   * - ck to ckb skew (ps)
     - ss_hot
     - 4.01
     - 9.38
   * - ckc delay after the phase (ps)
     - ss_hot
     - 34.60
     - 33.59
   * - T/H tracking bandwidth (GHz)
     - ss_cold
     - 14.81
     - 14.52
   * - buffer settling, rising step (ps)
     - ss_cold
     - 121.4
     - 123.2
   * - held value moved across the strobe (mV)
     - ss_cold
     - 7.52
     - 6.10
   * - comparator decision (ps after the strobe)
     - ss_cold
     - 42.85
     - 42.59
   * - ck to ckb skew (ps)
     - ss_cold
     - 3.34
     - 8.19
   * - ckc delay after the phase (ps)
     - ss_cold
     - 31.69
     - 30.64
   * - T/H tracking bandwidth (GHz)
     - ff_hot
     - 15.34
     - 15.09
   * - held value moved across the strobe (mV)
     - ff_hot
     - 33.76
     - 34.71
   * - comparator decision (ps after the strobe)
     - ff_hot
     - 32.92
     - 32.78
   * - ck to ckb skew (ps)
     - ff_hot
     - 2.12
     - 2.25
   * - ckc delay after the phase (ps)
     - ff_hot
     - 12.61
     - 12.01
   * - T/H tracking bandwidth (GHz)
     - ff_cold
     - 15.45
     - 15.22
   * - buffer settling, rising step (ps)
     - ff_cold
     - 100.0
     - 101.0
   * - held value moved across the strobe (mV)
     - ff_cold
     - 34.71
     - 35.21
   * - comparator decision (ps after the strobe)
     - ff_cold
     - 30.89
     - 30.70
   * - ck to ckb skew (ps)
     - ff_cold
     - 2.20
     - 2.28
   * - ckc delay after the phase (ps)
     - ff_cold
     - 11.50
     - 10.90


The comparator holds its decision through reset and trips within its window at every corner and both wire factors.
No binding row is lost at wire = 2. The ck to ckb skew grows most, from 4.0 to 9.4 ps at ss_hot, and the T/H tracking bandwidth falls by 1.5 to 2.4 %.

The margin scan (``make margin-scan``, that is ``signoff sim signoff/seaglass_rx.toml lane sndr model track_hold comparator clock_buffer sub_adc --corner ss_hot,ff_hot --at wire=1,1.5,2,3`` on revision 7ddced8) gives every figure against the wire factor, from the schematic with estimated wire loads. The project's margin-scan page tabulates every figure, and the plot of the margins against the wire factor is below.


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
     - 0
     - 0
     - 0
   * - smallest T/H eye, lane (mV)
     - ss_hot
     - 44.75
     - 44.83
     - 44.92
     - 45.03
   * - energy, lane (pJ/bit)
     - ss_hot
     - 0.8028
     - 0.8063
     - 0.8102
     - 0.8179
   * - SNDR (dB)
     - ss_hot
     - 22.82
     - 21.69
     - 21.50
     - 22.17
   * - peak-distortion margin, model (mV)
     - ss_hot
     - 0.00
     - 0.00
     - 20.00
     - 0.00
   * - T/H tracking bandwidth (GHz)
     - ss_hot
     - 14.00
     - 13.83
     - 13.66
     - 13.33
   * - counted errors in the judged bits, lane
     - ff_hot
     - 0
     - 0
     - 0
     - 0
   * - smallest T/H eye, lane (mV)
     - ff_hot
     - 49.06
     - 49.37
     - 49.50
     - 50.12
   * - energy, lane (pJ/bit)
     - ff_hot
     - 1.0755
     - 1.0796
     - 1.0836
     - 1.0920
   * - SNDR (dB)
     - ff_hot
     - 20.25
     - 20.25
     - 20.60
     - 19.51
   * - peak-distortion margin, model (mV)
     - ff_hot
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - T/H tracking bandwidth (GHz)
     - ff_hot
     - 15.34
     - 15.21
     - 15.09
     - 14.85


Every lane of the scan carries PRBS7 without error and its smallest eye moves by under 1.1 mV from wire = 1 to 3. The SNDR at ff_hot falls to 19.51 dB at wire = 3, a corner and wire factor that no row holds. The model's margin jumps between 0 and 20 mV, because the budget moves by whole code steps with the codes that each run trains.


IBIS and AMI views
------------------

The receiver's input is described by ``ibis/seaglass_rx.ibs`` (IBIS 7.0), component ``seaglass_rx`` with the pins padp and padn as a differential pair, and model ``seaglass_rx_in`` of type Input.
It holds the die's pads, ESD and termination but no line package, because the project's channel model already holds the module trace and the DSP package, so you use it with your own channel and package.
The supply pin vdd carries the supply package's 0.2 Ω and 0.3 nH, and C_pkg is 0 because the decap is on the die.
You regenerate the file with ``make ibis``, and the ibis bench regenerates it, reads it back with pyibis-ami's parser and compares it with the committed file on every landing.

The clamp tables come from ngspice sweeps of the rx_term schematic with its grounded-gate ESD and pads, from −Vdd to 2 × Vdd, one pin at a time.
During each sweep the other pin and the centre tap are held at the centre tap's rest voltage, which is how a differential signal leaves them, so each pin shows its 50 Ω to the centre tap.
IBIS gives an Input no termination keyword, so the 50 Ω is split across the two clamps as its Thevenin pair, and pyibis-ami reads an input impedance of 50.00 Ω at typical.
C_comp is the mean of Im(Y)/(2πf) from 0.5 to 8 GHz with the pin at rest.
The figures below come from the schematic, from the ibis bench (``signoff sim signoff/seaglass_rx.toml ibis``) on revision cfcc39b.

.. list-table::
   :header-rows: 1

   * - column
     - corner
     - supply
     - temperature
     - C_comp
     - termination
   * - typ
     - tt
     - 0.700 V
     - 25 °C
     - 149.80 fF
     - 50.0 Ω to 0.450 V
   * - min
     - ss_hot
     - 0.665 V
     - 85 °C
     - 164.86 fF (listed under max, as IBIS orders C_comp by value)
     - 42.5 Ω to 0.431 V
   * - max
     - ff_cold
     - 0.735 V
     - 0 °C
     - 134.74 fF (listed under min)
     - 57.5 Ω to 0.472 V

The AMI receiver is the C++ receiver model from the pad onwards, built by ``make ami`` as ``seaglass_rx_ami.so`` with its parameter file ``seaglass_rx_ami.ami`` (AMI version 7.1, Init returns the impulse, GetWave exists).
The IBIS file's algorithmic model names both without a folder, so ``make ami`` also puts the IBIS file, the library and the parameter file side by side in ``build/ibis_ami/``, which is the folder you give your simulator.
Its front end is a response from the differential pad voltage to the T/H output at each peaking code, fitted to pad runs in which the front end's pads are driven through the channel's 50 Ω source impedance and DC blocks by a step with the TIA's edge, so your channel, package and pin load enter once.
``AMI_Init`` filters the impulse response that it is given with that response and chooses its sampling time as the model does, plus the trained code's clocked shift.
``AMI_GetWave`` filters the waveform, samples it once a UI and applies the model's clocked gain, slew, offset, memory and large-signal transfer, and returns the held T/H output, or the sub-ADC codes at the trained trims with ``output`` set to ``quantised``.
You give it three files of one corner and seed, as model-specific parameters: the model parameter file, the codes file of a training and the pad records.
Noise, jitter, the FFE and the DFE are not applied, so its eye is the noiseless eye at the T/H output that the lane measures.

The lane bench loads the receiver with pyibis-ami, gives it the project's channel simulated from the TIA source to the IBIS pin of the corner, and compares its eye with the lane's on the same 128 symbols (row ami_agreement, at most 20 %).
The figures are in the performance tables. With the channel's loss raised 1.4 times (9.55 dB at 4 GHz), the lane's eye at tt fell from 55.48 to 29.46 mV and the AMI receiver's from 54.52 to 27.00 mV (``make ami-channel`` on revision e88e599, run once outside CI).

Logic in the kit's flow
-----------------------

``make flow`` takes the RTL through the stock OpenROAD flow's asap7 platform, copied into the run folder at run time, with the four phase clocks at 2 GHz, the word clock generated from ph[0] divided by four, and the slow and fast corners with a 5 % derate.
After synthesis the flow checks its constraints and stops when any register is unclocked or any endpoint untimed.
The routed logic has no routing violation, but it misses timing by 15.43 ns at the slow corner and 6.38 ns at the fast corner (flow bench in the CI run of revision ed5fa81, routed, timed on the flow's own parasitics), so it does not yet run at its clocks.
Two kinds of path are too long: the capture hop, where bubble correction and the count of 15 ones take about 0.8 ns against the 250 ps from ph k to ph0, and a one-cycle path from the taps through the equaliser and the peaking score to the sequencer's registers, about 13.7 ns against the 2 ns word.
Both need pipelining in the RTL, which is not in this release.
The logic maps to 33,556 cells after synthesis on a die of 106.73 × 106.73 µm at 35 % utilisation, with one site of padding beside every cell to ease detailed routing (the same run).

Release check
-------------

The release check (``make release``, the sign-off with its release bars, in which nothing may be open) ran on a clean clone of revision ea31407 and ended SIGNOFF FAIL.
The locked limits compared clean and all four planted faults were caught. Of the 39 items of the specification, 34 passed, and the five that failed are the rows listed as unmet in this datasheet: the peak-distortion margin, the gain mismatch, the held value's kick at the strobe, and the logic's setup slack at the slow and fast corners.
The release check has not been run on the logic of revision d1d0718 or 676a993, which move the model's figures given above, and in the ``signoff sim`` run of 676a993 every row of the release check is met or missed as in the release check, and the added row of convergence over other mismatch samples is met. The row of gain mismatch over the six samples of the gain_samples bench at ss_hot, added on revision 361497d, misses with 2.647 %.
This IP is therefore not signed off, and no compliance with any standard is claimed.

Plots
-----

The lane and margin plots come from the tt and ss_cold lanes of ``signoff sim`` on revision 7ddced8, the training plot from the tt lane of ``signoff sim`` on revision 676a993, the wire-factor plot from its margin scan and the channel loss from the channel bench, with their generators in the project's plot folder.

.. image:: plots/channel_loss.png

.. image:: plots/lane_eye_tt.png

.. image:: plots/lane_eye_ss_cold.png

.. image:: plots/training_tt.png

.. image:: plots/margin_scan_tt.png

.. image:: plots/margin_wire.png

The routed logic comes from the flow bench on revision da5c93d, whose settings and logic are those of ea31407, drawn from its GDS by the plot folder's ``flow_layout.py``.

.. image:: plots/flow_layout.png
