# Seaglass-rx logic

The logic captures the four sub-ADCs' thermometer codes, retimes them into a 500 MHz word of 16 symbols and equalises each word with a three-tap FFE, a DC term and a one-tap look-ahead DFE.
It trains the taps and each sub-ADC's offset and gain trims by sign-sign votes, runs the sequencer from reset to the PRBS check, and decodes every trim code into the ladder's 38 lines.
Each file holds one module, and `rx_logic` is the top.

| module | function |
|---|---|
| rx_capture | capture flops of one sub-ADC, bubble correction and ones count |
| rx_retime | retiming into ph0, word assembly and the divide-by-four word clock |
| rx_equaliser | FFE, look-ahead DFE, slicer, error and votes for the 16 symbols of a word |
| rx_adaptation | vote sums over a window of 16 words and the tap steps at its end, the trims' votes over 4, 16 or 64 windows in their three gears |
| rx_acquisition | decision-free sums and the coarse offset, gain and main tap |
| rx_sequencer | states, peaking search and its score, lock rule, time-out, occupancy check, polarity hunt and flags |
| rx_prbs_checker | self-synchronising PRBS7 checker with 32-bit error and bit counters, on the decisions in the polarity set |
| rx_registers | register bus and the working codes |
| rx_trim_decoder | trim codes to the ladder lines of one sub-ADC |
| rx_reset_sync | reset release for one clock domain |

## Clocks and timing

Sub-ADC k is captured on the rising edge of ph[(k+1) mod 4], 375 ps after its sampling edge.
Sub-ADC 2 is captured on ph3, so it passes a ph1 flop before it reaches ph0, and every hop between phases has at least 250 ps.
After each ph0 edge four retimed codes hold four consecutive symbols, and three more groups are kept in a shift register.
The word clock is the Q output of `retime.divider[1]`, a generated clock of ph[0] divided by 4, and it must be declared as such for static timing (`create_generated_clock -source ph[0] -divide_by 4`).
The word is loaded one ph0 cycle before the word clock rises and held for four cycles, so the ph0 edge that makes the word clock never changes the word that it samples.
The path from the word register in ph0 to the word clock is an ordinary synchronous path of 500 ps.
Everything after the word register runs on the word clock with 2 ns a word.

`reset_n` is asserted asynchronously and released through two flops in each of the five clock domains.
The first word-clock edge after the word clock's own release loads the first word, which holds only symbols captured after reset.
That word has index 0, and its first symbol takes x = 0 as the sample before it.

The latency from the ph0 edge that captures a word's last symbol (sub-ADC 3) to the word-clock edge at which the checker's counters include that word is 3.5 ns (7 ph0 cycles), or 3.875 ns from the last symbol's sampling edge.
A lane must run at least that long past the last symbol that it judges.

## Ports

| port | width | direction | function |
|---|---|---|---|
| ph | 4 | in | 2 GHz phases, ph[k] rising 125 ps × k after ph[0] |
| reset_n | 1 | in | asynchronous reset, active low |
| therm0 .. therm3 | [15:1] each | in | comparator outputs of sub-ADC k, bit j high above threshold j |
| bus_addr | 8 | in | register address, word clock |
| bus_wdata | 16 | in | write data |
| bus_write | 1 | in | write strobe, one word-clock cycle |
| bus_rdata | 16 | out | addressed register, combinational |
| word_clock | 1 | out | 500 MHz word clock for the bus |
| peak | 2 | out | CTLE peaking code in use |
| trim_lines | 152 | out | ladder lines, line i of sub-ADC k at bit 38k + i |
| phase_code | 6 | out | sampling phase code for the clock generator |
| state | 4 | out | sequencer state |
| flags | 8 | out | status bits [11:4] (range flags of sub-ADC 3..0, time-out, occupancy, PRBS sync, sync time-out) |
| lock | 1 | out | high in LOCK and CHECK |

The 38 lines of a sub-ADC are in the order of `bench::trim_lines`: gain_unit_n1..15, gain_bit_n0..2, offset_unit1..7, offset_unit_n1..7, offset_bit0..2 and offset_bit_n0..2.

## Registers

| address | name | bits | reset |
|---|---|---|---|
| 0x00 | control | 0 start, 1 warm, 2 override_peak, 3 override_trims, 4 override_taps, 5 clear (write only, lasts one word), 6 invert | 0 |
| 0x01 | status | [3:0] state, [7:4] range flags of sub-ADC 3..0, 8 time-out, 9 occupancy, 10 PRBS sync, 11 sync time-out (read only) | 0 |
| 0x02 | peak | [1:0] peaking code | 0 |
| 0x03 | phase | [5:0] sampling phase code | 0 |
| 0x04 .. 0x07 | offset k | [5:0] two's complement | 0 |
| 0x08 .. 0x0B | gain k | [6:0] offset binary | 64 |
| 0x0C | c_pre | [9:0] signed, Q8 | 0 |
| 0x0D | c_main | [8:0] unsigned, Q8 | 256 |
| 0x0E | c_post | [9:0] signed, Q8 | 0 |
| 0x0F | c_dc | [13:0] signed | 0 |
| 0x10 | h | [11:0] signed | 0 |
| 0x11 | threshold D | [7:0] | 32 |
| 0x12 | time-out | [9:0] windows | 224 |
| 0x13, 0x14 | errors | low and high 16 bits (read only) | 0 |
| 0x15, 0x16 | bits | low and high 16 bits (read only) | 0 |
| 0x17 | lock words | [15:0] words from leaving RESET to LOCK (read only) | 0 |

A write to a code loads its working value, and the logic moves it from there unless its override bit is set.
A bus write wins over a load by the logic in the same word.
Writing clear zeroes the counters, clears the flags and restarts the polarity hunt, but a flag raised in the same word is kept, and so is the checker's sync.
The reset values are parameters of `rx_logic` (`RESET_CONTROL`, `RESET_INVERT`, `RESET_PEAK`, `RESET_OFFSET` and so on, the offsets and gains packed six and seven bits a sub-ADC).
`RESET_CONTROL` holds bits 0 to 4 of the control register and `RESET_INVERT` bit 6, which is 0 unless you set it.
A simulation can start warm without bus writes by setting `RESET_CONTROL` to 5'b00011 and the stored codes.

## Sequencer

| state | code | length | action |
|---|---|---|---|
| RESET | 0 | until start | codes stay at their reset or register values |
| SETTLE | 1 | 64 words | analog settling at the current peaking code |
| SEARCH | 2 | 4 × 271 words | for each peaking code: 16 words of wait, 127 of acquisition, 128 of scoring |
| ACQUIRE | 3 | 143 words | 16 words of wait at the best code, then 127 of acquisition |
| TRAIN | 4 | 16 to 224 windows | FFE and DFE steps every window of 16 words, trim steps every fourth window, lock check every 16 windows |
| LOCK | 5 | 64 words | adaptation goes on, level occupancy counted |
| CHECK | 6 | stays | adaptation goes on, the PRBS checker counts, the polarity is hunted until the checker is in sync |

The offset and gain trims return to 0 and 64, and c_pre, c_post and h to 0, on the first word of each wait, so the analog side settles before the acquisition starts.
c_main keeps its value until an acquisition sets it.
The lock rule asks every tap and trim to have held still: at the end of each window of 16 in TRAIN the trims after that window's steps must lie within one code of their values 16 windows before (four trim decisions), and c_pre, c_main and c_post within one step and h within one step of 8 of their values 8 windows before, the first comparisons taking the values on entering TRAIN.
A trim still walking steps at most of its decisions and so moves two codes in four, even when it skips one, while a trim dithering about its balance, which steps about one fast decision in eight each way, passes.
If the lock rule passes at the window where the time-out is reached, the state goes to LOCK without the time-out flag.
The window count starts on entering TRAIN and runs on through LOCK and CHECK, which are entered at window boundaries.
Each sub-ADC's offset and gain votes are summed over four windows (256 of its own samples) before they are held against D, because one window holds only 64 of its samples.
The taps vote on every symbol, but the trims skip a symbol whose error is less than 16 from its level (|e| ≤ 15, in the units where the inner levels lie at ±1024).
One step of an FFE tap moves a symbol's error by at most 15, the largest odd code magnitude, so the error sign of such a symbol is set by the taps' one-step dither (c_main stepping between two values every window), and a trim step leaves its code as it is.
Counted, those symbols made the trims' sums follow the windows at each c_main value and the PRBS7 patterns that fell in them (design note "Logic: trims following the main tap's dither").
With the zone the gain mismatch at ss_hot misses 2 % with mismatch seed acacia (2.647 %, row `gain_mismatch_samples`), and none of the three changes to the votes tried met 2 % at ss_hot over the seeds they were tried on (design note "Logic: gain mismatch at ss_hot over mismatch samples").
With start and warm set in RESET, the state goes straight to CHECK, and adaptation stays frozen from then on, whatever the warm bit is later.
The override_taps bit stops every load of the taps by the sequencer (the zeroing, the acquired c_main and the steps), and override_trims does the same for the trims and raises no range flag.
The PRBS checker is held cleared outside CHECK, and its shift register starts from zero on entering CHECK.

### Gears of the trims

The trims decide in three gears.
They use the fast gear in TRAIN, shift to the middle gear on entering LOCK, and shift to the slow gear 64 windows (16,384 symbols) later, where they stay until the state leaves LOCK and CHECK.
LOCK entered through the time-out counts as well.

| gear | in force | trims' votes summed over | offset steps when the sum passes | gain steps when 4 × own sum − sum of all four passes | gain share s |
|---|---|---|---|---|---|
| fast | TRAIN | 4 windows (256 samples of the sub-ADC) | D | 2 D | 6.25 % |
| middle | first 64 windows in LOCK and CHECK | 16 windows (1,024 samples) | 4 D | 16 D | 12.5 % |
| slow | from then on | 64 windows (4,096 samples) | 16 D | 64 D | 12.5 % |

An offset steps when its sum passes 12.5 % of its samples in every gear.
A gain trim steps when its sum exceeds the mean of the four by s times its samples (by 16 D = 512 of 4,096 in the slow gear).
The fast gear finds the gains, and the middle and slow gears step a gain only past twice the fast gear's share, so they hold each gain where the fast gear left it and do not take up, at one code every 4,096 or 16,384 symbols, a search that belongs to the fast gear (design note "Logic: trims still settling with other mismatch samples").
For random votes the offset step would lie at 2 σ, 4 σ and 8 σ in the three gears and the gain step at 1.15 σ, 4.6 σ and 9.2 σ, but with PRBS7 and about 1 mV of noise against a 20 mV LSB most samples read a code set by their pattern, so the votes are far from random and these figures only compare the gears.
One code changed by a gain error moves that excess by at most 1.5, and the row fits a line through the mean outputs at the four levels, so a gain error under about 0.14 × s on the row's fit (0.88 % in the fast gear, 1.76 % in the middle and slow gears) can never pass the step, and more stays hidden where a gain code changes fewer codes.
A gain that drifts after training is therefore corrected only once its excess passes 12.5 % of the samples.
A trim moves at most one code every 16 windows (4,096 symbols) in the middle gear and every 64 windows (16,384 symbols, 2.05 µs at 8 GBd) in the slow gear, which is about 1.25 mV of offset or 0.3 % of gain.
A training of 262,144 symbols that locks within 65,536 runs at least ten slow-gear decisions before its codes are read.

### Polarity

The PRBS checker takes the decisions as 3 − a when the invert bit is set, which is what a swapped input pair needs, because the equaliser and the correction are odd in x and train the same in either polarity.
In CHECK the sequencer counts words while the checker is out of sync.
After 64 such words (1,024 symbols) it inverts the bit, and after 64 more it raises the sync time-out flag and stops.
An input that cannot be decoded in either polarity therefore ends in CHECK with that flag, for example a sub-ADC whose pair alone is swapped.
The bit keeps its value, so a later training starts in the polarity found, and a bus write to the control register wins over the hunt in the same word.

### Peaking score

Each peaking code is scored over 128 words (2,048 symbols) with c_pre, c_post and h at 0 and the acquired c_main, and the code with the smallest score is kept (a tie keeps the lower code).
The equaliser passes each symbol's error in steps of 64, that is floor(e / 64) limited to −32 .. 31.
The score adds, for every symbol, the magnitude of the change of that coarse error since the last symbol of the window with the same sub-ADC and the same decision.
The first symbol of each of these 16 groups adds nothing.
The score is at most 2,047 × 63, so its 17 bits never overflow.

During the score the sequencer sweeps all four offset trims over one LSB of the sub-ADCs.
After every fourth word each offset moves by one code, first up to 7 above the acquired code, then down to 8 below it, then up to 1 below it, so each of the 16 codes is held for 8 words.
A move that would leave −32 .. 31 is not taken and raises no flag, and with override_trims set the offsets are not moved.

The sweep is needed because the noise at the comparators is less than a tenth of an LSB.
A level whose residual ISI is smaller than an LSB then mostly reads one code, and its error depends more on where that code lies than on the ISI.
With the thresholds swept evenly over one LSB, the expected change between two codes equals the change between the held values.
Taking the change within one sub-ADC and level also removes each level's fixed quantisation error and the comparators' own offsets, which would otherwise outweigh the ISI.
The score then follows the mean difference of the residual ISI at the T/H output.

## Bench access

Benches read these signals of `rx_logic` (marked `verilator public_flat_rd`) on the falling edge of the word clock while `debug_valid` is high.
Each holds the word that is being processed, with the taps and trims that apply to it.

| signal | width | content |
|---|---|---|
| debug_valid | 1 | a word is processed in this cycle |
| debug_word_index | 32 | words processed since reset, from 0 |
| debug_x | 16 × 5 | x of the 16 symbols, symbol i at [5i+4:5i], two's complement |
| debug_z | 16 × 16 | z of the 16 symbols, two's complement |
| debug_decision | 16 × 2 | decisions a of the 16 symbols |
| debug_state | 4 | sequencer state |
| debug_offset, debug_gain | 4 × 6, 4 × 7 | trim codes of sub-ADC 0..3 |
| debug_c_pre, debug_c_main, debug_c_post, debug_c_dc, debug_h | 10, 9, 10, 14, 12 | taps |
| debug_peak | 2 | peaking code |

y and z are carried in 16 bits, because |z| is at most 29681 for any register values.

## Trainer

`make trainer` builds the logic with Verilator, linked with the receiver model's sources, as `build/verilator/rx_trainer`.
It closes the logic's loops around the model's analog part as the logic bench's nominal case does: the model takes the peaking code and the 152 ladder lines that the logic drives, and every word is replayed through the model's bit-true copy and compared with the logic's own.
The lane and sndr benches take their codes from it.

```
build/verilator/rx_trainer PARAMS [--symbols N] [--seed NAME] [--prbs-seed S] [--trace FILE]
```

The options, their defaults (262,144 symbols, noise seed `noise`) and the trace's rows are those of `rx_model train`.
The start bit is written once the words are found in the stream sent, and the logic then runs for the symbol count.
The codes printed are those in force in the last word, in the format of `rx_model train`, so `rx_model margin` and `rx_model compare` can read the output as a codes file.
The output adds `words_compared` and `words_differing`.

| exit | meaning |
|---|---|
| 0 | locked without time-out, the checker in sync, every word equal to the bit-true copy's |
| 1 | no lock, time-out, the checker out of sync or its sync flag set, a word that differs, or a fault in the loop, each with a message on stderr |
| 2 | a missing or garbled parameter file or option |

`lock_symbols` is the lock time, 16 times the lock word count of the status register. A training that never locks, reaches LOCK through the time-out or ends without the checker's sync prints no `lock_symbols`.

## Checks

Run these from the project folder.

```
iverilog -g2012 -o build/rx_logic_reset.vvp -s rx_logic_reset_tb rtl/*.sv tb/rx_logic_reset_tb.sv
vvp -n build/rx_logic_reset.vvp +mode=reset
vvp -n build/rx_logic_reset.vvp +mode=start
vvp -n build/rx_logic_reset.vvp +mode=warm
vvp -n build/rx_logic_reset.vvp +mode=cold
TMPDIR=/tmp yosys -q -l build/rx_logic_synth.log tb/rx_logic_synth.ys
tclsh tests/trim_decoder_test.tcl
```

The reset test holds reset with the clocks running and every input defined, releases it and prints `reset_unknowns`, the count of output bits found X or Z in reset, at release and after 8 words with every bus address read.
The start mode sets start and prints the state after 120 words.
The warm mode starts at the PRBS check with ideal codes, expects no error and each word's look-ahead sample to be the next word's first, then flips 16 symbols and prints the shortest latency that it sees.
The cold mode runs the whole sequence from reset on ideal codes and expects CHECK with no flag, the sync time-out included, and no error.
Each mode exits non-zero on a failure.
To run the warm mode from preloaded registers instead of bus writes, build it with `-Prx_logic_reset_tb.RESET_CONTROL=3`.
Icarus prints a notice for each constant part-select in an `always_comb` block, and these notices are harmless.

The synthesis check stops on a latch or a combinational loop and prints the cell count.
Its last mapping is a quick one into Yosys's own gates, and the kit's flow makes its own.
