# Receiver model

The model is a C++17 copy of the receiver at word level.
Its analog part sums the front end's pulse responses at the T/H output for a Gray-coded PRBS7 stream, adds the terms that the clocked front end gives each peaking code (see "Clocked front end"), applies the large-signal transfer, adds front-end noise, comparator noise and random jitter on the local slope, and quantises each sample through its sub-ADC's 15 realised thresholds at the trim codes in force.
Its logic part is a bit-true copy of the RTL's equaliser, adaptation, acquisition, peaking search, sequencer, occupancy check, PRBS checker, registers and trim decoder, in the same integer arithmetic.
Every figure it prints comes from the model, at the corner of the parameter file it reads.

The equaliser follows the notation of "PAM4 DSP for Short Range Optical Transceivers", section "Equalizer and synchronizer": y is the equalised output, C the taps, δC (`deltaC`) the vote sums, D the vote threshold and d the step.

## Building

You build the program and the unit tests with g++ and no machine-specific flags:

```
make -C model rx_model
make -C model unit_test
```

The project's tests build their own copies in a scratch folder, so `tclsh tests/run.tcl` needs only g++ and $PYTHON_EXE.

## Commands

Every command reads a parameter file in the format `seaglass-rx model parameters 1`.
A missing, short or garbled file, a missing or repeated record, a wrong count of numbers or a non-number stops the program with a message on stderr and exit status 2.
The block runs end every line of the file with a newline, so a file whose last line has none is refused as cut short, because a number cut inside its exponent (4.909219e-03 to 4.909219) still reads as a number.

| command | prints |
|---|---|
| `rx_model train PARAMS [--symbols N] [--seed NAME] [--prbs-seed S] [--trace FILE] [--front-gain F] [--error K:OFFSET_MV:GAIN] [--hold N] [--errors FILE]` | the codes (`code_peak`, `code_offset_K`, `code_gain_K`, `code_c_pre`, `code_c_main`, `code_c_post`, `code_c_dc`, `code_h`, `code_phase_ps`), the flags (`flag_sync_timeout` among them), `polarity_inverted`, `check_errors`, `check_bits`, `lock_symbols`, `offset_residual_mv`, `gain_mismatch_pct`, `threshold_offset_residual_mv`, `threshold_gain_mismatch_pct`, and with `--hold` `trim_wander_codes` |
| `rx_model phase PARAMS` | `phase_ps_P` and `eye_raw_mv_P` for each peaking code P |
| `rx_model margin PARAMS --codes FILE --offset UI --adc K [--q Q] [--span N] [--terms]` | `opening_0_mv` to `opening_2_mv`, `margin_mv`, `sigma_min_mv`, `sigma_max_mv`, `tail_mv`, and with `--terms` the terms of the worst eye (see "Terms of the worst eye") |
| `rx_model compare PARAMS --codes FILE --held FILE [--prbs-seed S]` | `eye_model_mv`, `eye_lane_mv`, `margin_model_mv`, `margin_lane_mv` |
| `rx_model pulse PARAMS --codes FILE` | `cursor_mv`, `isi_sum`, `peak_mv` |

`train` starts the logic from reset with the start bit set and runs it in a closed loop on the analog part for 262,144 symbols unless you give `--symbols`, so that the trims' slow gear has made at least ten decisions when the figures are read.
The noise seed is the name given with `--seed` (`noise` by default), hashed into a `std::mt19937_64`, and the Gaussian draws are made by the model itself so that they do not depend on the C++ library.
`lock_symbols` is the lock time, 16 times the lock word count of the status register.
The trims go on moving after lock, so it is not the correction's convergence, which the model bench reads from the trace (see "Model bench").
When the logic never reaches LOCK within the run, sets its time-out flag, or ends with its PRBS checker out of sync or the sync time-out flag set, `train` prints the codes and flags it ended with but no `lock_symbols`, and it exits with status 3 and a message on stderr.
The output of `train` is the codes file that `margin`, `compare` and `pulse` read, so you can redirect it to a file as it is.

With `--hold N` the logic runs on for N more symbols after the training, and every offset and gain trim is read once a word.
`trim_wander_codes` is the largest distance of any of the eight trims from its own mean over that run, in codes, and a progress line gives each trim's range and mean and the number of words spent outside LOCK and CHECK.
The codes printed are those at the end of the training, ahead of the hold.

`--front-gain` scales every pulse record, which gives a high-gain or low-gain corner from one parameter file.
`--error` adds an offset (mV at the T/H output) and a gain factor to one sub-ADC ahead of its comparators, and you can repeat it.
A gain factor of −1 swaps that sub-ADC's input pair, and with all four swapped the logic finds the polarity itself.
Note that the offset a sub-ADC needs is its own offset plus the one injected, so a case meant to lock near the end of the trim range must allow for the sub-ADC's own offset.

`--trace` writes one row every 16 words: symbols since reset, state, peaking code, the four offset codes, the four gain codes, and c_pre, c_main, c_post and h.

`--errors` writes one row for each decision in CHECK that differs from the symbol sent (after the polarity hunt's inversion), whether or not the checker has its sync: the symbol's index and word, its sub-ADC, the symbol sent and decided, x of the symbol and of its neighbours within the word (`-` at a word's edge), z, the taps in force, the noisy and noiseless held values (mV), the comparator input (mV), and the thresholds either side of it at the trims in force when the word is processed.
It also prints, as progress lines, how many symbols of each level each sub-ADC read at each x in CHECK.

### Codes file

A codes file is refused with exit status 2 when a code is missing, not a whole number, or outside its register range.

| code | range |
|---|---|
| `code_peak` | 0 to 3 |
| `code_offset_K` | −32 to 31 |
| `code_gain_K` | 0 to 127 |
| `code_c_pre`, `code_c_post` | −256 to 255 |
| `code_c_main` | 0 to 511 |
| `code_c_dc` | −8192 to 8191 (optional, 0 when left out) |
| `code_h` | −2047 to 2047 |

## Clocked front end

The pulse records come from two T/Hs that track without switching, so each held value also carries what the clocked front end adds.
The `clocked` record of each peaking code holds those terms, fitted to the held values of four T/Hs switching on their own clock buffers with the die rail and the aggressor, and the held value of symbol n is

y(n) = T(gain u(n) + slew d(n) |d(n)| + offset + memory3 y(n−3) + memory4 y(n−4))

where u(n) is the sum of the pulse records over the symbols sent, T the large-signal transfer, and d(n) the step into symbol n over the outer level.

| term | effect |
|---|---|
| `shift` | where the lane samples, with its phases placed by `clock_delay`, less the model's sampling time (s); the model reads its pulse records that much later |
| `gain` | tracking with the switching load against the static record |
| `memory3` | charge that a reconnecting T/H leaves on the buffer, taken by the slice sampling 3 UI later |
| `memory4` | the T/H's own sample of 4 UI before, from incomplete tracking |
| `slew` | full-swing steps of either polarity, which a linear pulse does not give (V) |
| `offset` | the front end's own offset with the seed's mismatch (V) |

The reader refuses a record whose gain is not positive, whose memory terms sum to 0.5 or more in magnitude, or whose shift exceeds a UI.
Because the memory terms feed back on held values, the model solves them around the PRBS7 period by iteration, and noise and jitter act on u(n) only.
Each clocked deck finds its own sampling instant at the switch's opening, as a shift against the static record, and these shifts differ from code to code because the fit trades them against the pulse's shape.
`clock_delay` is the delay from the bench phase to the sample: the clock buffer's gate delay plus the mean of the four codes' shifts.
The lane bench subtracts it from the model's sampling time to place its phases, and each code's `shift` is its own shift less that mean, so the model reads its records where the lane samples.

## Sampling phase

The sampling time is given in seconds since record time 0 of the pulse records, so the lane samples symbol n at its leading edge at the TIA plus `code_phase_ps` minus `pulse_start`.
For each peaking code the model scans half a UI either side of the pulse peak in steps of the record step and keeps the time whose smallest raw eye (noiseless, after the transfer, over one PRBS7 period), taken as the worst of that time and 0.1 UI either side, is largest; the earliest time wins a tie.
The worst of the three keeps the phase off the steep side of the cursor, where the lane's own clock delays of a few picoseconds would close the eye.
The analog part switches to that code's time when the logic changes the peaking code, as a clock recovery loop would settle.

## Figures

| figure | definition |
|---|---|
| `offset_residual_mv` | For each sub-ADC, the least-squares line through its mean output (x times 10 mV) against its mean held value at each of the four levels, noiseless, with the final trims, over the 127 symbols of the PRBS7 period that it sees. The offset is the intercept over the slope (input-referred at the T/H output), and the figure is the largest distance of a sub-ADC's offset from the mean of the four. |
| `gain_mismatch_pct` | The largest distance of a sub-ADC's slope from the mean of the four slopes, in per cent of that mean. |
| `threshold_offset_residual_mv`, `threshold_gain_mismatch_pct` | The same, fitted through the 15 realised thresholds referred to the T/H output against their ideal values of (k − 8) × 20 mV. |
| `margin_mv` | Peak-distortion opening of the worst eye about the logic's slicer for decisions of sub-ADC K, after FFE and DFE, referred to the T/H output by the main tap (see below). |
| `cursor_mv` | The pulse record of the codes file's peaking code at its sampling time, h0. The record is the T/H output's response to one symbol at the outer level, without the large-signal transfer. |
| `isi_sum` | The sum of \|h_k/h0\| over k = −2 to 10 except 0, with h_k the same record one UI apart from that time. A record that does not reach every k, or a cursor that is not positive, stops the command with exit status 1. |
| `peak_mv` | h0 plus the summed \|h_k\|, the largest excursion that ISI can give a symbol at the outer level. |
| `trim_wander_codes` | See `--hold` above. |
| `eye_model_mv`, `eye_lane_mv` | Smallest eye at the T/H output over the lane's judged symbols: lowest held value of the level above minus the highest of the level below, the same as the lane bench's eye openings. |
| `margin_model_mv`, `margin_lane_mv` | The same after FFE and DFE without quantisation (see below). |

### Peak-distortion margin

The margin evaluates the same held-value equation as the simulation, through the one function `held_value()` that both call, at the instant where the lane samples symbol n and at `--offset` UI from it: the codes file's phase plus the clocked `shift` of its peaking code.
For a decision on symbol n taken by sub-ADC K, the equalised output is z = c_pre x(n+1) + c_main x(n) + c_post x(n−1) + c_dc − h v(a(n−1)), with the previous decision a(n−1) taken as the symbol sent.
Each x is quantised exactly through its own sub-ADC's realised thresholds at the trims in the codes file (x(n+1) by sub-ADC K+1 and x(n−1) by K−1).

Every pattern of the symbols within `--span` symbols of the decision (10 by default) is enumerated, always including n−2, so the step d into each of the three samples comes from the pattern.
The cursors outside the span are bounded by their summed magnitude at the outer level (`tail_mv`).
The held values 3 and 4 UI back are bounded in the same way: every cursor at the outer level, every step and the memory terms on that same range give the lowest and highest held value that any pattern can reach, and each memory term takes the end of that range that closes the eye.
For each pattern, every sample is then moved by Q σ (Q = 4.75 by default) in the direction that closes the eye, ahead of the quantiser.
Here σ is the root-sum-square of `noise_front`, `noise_comparator` over the sub-ADC gain, and the held value's move for `jitter` along the slope of that pattern's summed pulses, taken through the clocked gain and the transfer.
Nothing is subtracted after the quantiser.
Each opening is taken about the slicer at which the logic decides that eye (z of −2048, 0 and 2048, the lower level deciding below it): twice the distance from the slicer to the nearer of the lowest z of the level above and the highest z of the level below, times 10 mV over c_main.
It equals the eye's opening between its levels when the slicer lies at the eye's centre, it is smaller when the slicer lies off centre, and it is negative when either level's worst value lies past the slicer, where the logic decides wrongly.
The command also prints the openings between the levels, wherever the slicer lies, as a progress line.

Note that z takes whole steps of c_main when c_pre, c_post and h are zero, and the acquisition sets c_main so that the mean |x| falls on the slicer between the inner and outer levels.
When each level reads a single code, that mean can itself be a code, which then lies within a thousandth of a code of the slicer, and a symbol that slips onto it is decided by how c_main was rounded (design note "Model: errors at ff_hot under a 20 mV margin").

The unit tests give a record with a known shift, gain, slew, offset and memory to both, and check the budget's held-value bounds of every enumerated pattern against the simulation's held values over the PRBS7 period, and both against the equation worked out by hand.
`tests/clocked_terms_test.tcl` then removes, doubles or flips each clocked term in a copy of the sources, where the simulation or the budget takes it, and requires every copy to fail a unit test.

### Terms of the worst eye

With `--terms` the margin command also prints what makes up the eye with the smallest quantised opening (of equal ones, the smallest ahead of the quantiser).
The openings ahead of the quantiser apply the taps to the held values over 10 mV, as the agreement row does, so they are referred to the T/H output with an ideal quantiser.
Their slicer lies at 2048/c_main × 10 mV at the T/H output, while c_main is trained on the realised flash, whose step at the T/H output can differ from 20 mV (about 25 mV at ff_hot), so `pd_slicer_mv` can be large where the quantised eye lies about its slicer.
The first five terms add up exactly: `open_mv` = `centre_mv` − `pd_cursors_mv` − `pd_tail_mv` − `pd_memory_mv` − `pd_slicer_mv`.

| figure | definition |
|---|---|
| `eye_level` | lower level of the worst eye (0 to 2) |
| `centre_mv` | mean z of the level above less that of the level below, over the enumerated patterns, without tail or memory |
| `pd_cursors_mv` | peak distortion of the enumerated cursors and steps: `centre_mv` less that eye's opening between its levels without noise, tail or memory |
| `pd_tail_mv` | what the tail bound takes from that opening |
| `pd_memory_mv` | what the bound on the earlier held values then takes |
| `pd_slicer_mv` | what the slicer's distance from the eye's centre then takes, twice that distance |
| `open_mv` | opening about the slicer without noise ahead of the quantiser |
| `sigma_front_mv`, `sigma_comparator_mv`, `sigma_jitter_mv` | the parts of σ: front end, comparators of sub-ADC K over its gain, and the largest held-value move of one jitter σ over the patterns |
| `sigma_mv`, `q_sigma_mv` | the largest σ over the patterns, and Q times it |
| `open_noise_mv` | opening about the slicer ahead of the quantiser with every sample moved by Q σ |
| `quantised_noiseless_mv`, `quantised_mv` | the quantised opening without and with the noise; `quantised_mv` is `margin_mv` |
| `open_without_T_mv` | `open_mv` with the clocked term T removed: `gain` (gain 1 and a linear transfer, so the compression goes too), `slew`, `memory` (both memory terms) or `offset` |
| `quantised_without_T_mv` | `quantised_mv` with the clocked term T removed |
| `gain_outer` | held value of a lone outer-level cursor over that cursor: the clocked gain with the transfer's compression |
| `slew_full_mv` | slew term on a rising full-swing step (d = 2); a falling one gives the negative |
| `memory_bound_mv` | largest move that the two memory terms can give a sample |
| `offset_left_mv` | the front end's offset less the mean offset of sub-ADC K's realised thresholds at its trims, referred to the T/H output |

Note that the offset is common to every sample, so it moves the eye between its levels only through the transfer's compression. It moves the eye against the slicer, which `open_without_offset_mv` shows, and against the thresholds, which `quantised_without_offset_mv` shows.

### Margin compared with the lane

The lane's held-value file holds one line per judged symbol: time (s), held differential at the T/H output (V) and sent symbol, one UI apart, with `#` lines ignored.
The model finds the place of those symbols in its PRBS7 period (the match must be unique) and computes its own noiseless held values for them with the codes file's peaking code and sampling time.
On both sets the RTL's taps are applied without quantisation, with x replaced by the held value over 10 mV and the DFE fed by the sent previous symbol.
The first and last symbols serve only as neighbours.
The opening is then taken as for the eye, times 10 mV over c_main, and the smallest of the three is printed.
The lane bench computes the error percentages from these figures.

## Model bench

The model bench (`benches/model.tcl`) makes the block runs at the corner with the mismatch seed alder and trains the logic's bit-true C++ copy from reset with eight named noise seeds: alder, birch, cherry, hawthorn, juniper, linden, poplar and willow, two runs at a time.
Each training runs 262,144 symbols from the start bit and writes its `--trace`.
A trim's steady band is the range of codes that it covers over the second half of the training, widened by one code each way, and the seed's convergence is the symbol count of the first trace row from which every trim stays within its band to the end of the training.
It prints each seed's training figures and steady bands as progress lines, and the largest of each figure over the seeds as `converge_symbols`, `lock_symbols`, `offset_residual_mv` and `gain_mismatch_pct`.
A seed whose training never locks leaves out `converge_symbols` and `lock_symbols`, so the convergence row fails.
The first seed, alder, is also the lane's, and its training runs on for 1,000,000 symbols for `trim_wander_codes`.

The model_samples bench (`benches/model_samples.tcl`) does the same for nine named mismatch seeds other than the lane's: birch, cedar, elm, maple, oak, rowan, spruce, yew and aspen.
It makes each seed's block runs in a run folder of its own, three seeds side by side as processes of the same script, and trains the copy on each with the same eight noise seeds and the same rule.
It prints the largest convergence over the nine seeds and the eight noise seeds as `converge_symbols`, with the largest `lock_symbols`, `offset_residual_mv` and `gain_mismatch_pct`, each with the seeds that gave it.
Its row, `convergence_samples`, stands at tt and ff_cold, because the nine seeds' block runs cost about nine model benches a corner.
In the `signoff sim` run of 676a993 it printed 53,504 symbols at tt (oak) and 48,384 at ff_cold (elm), in 32.35 and 32.42 CPU minutes.
The same script run as the gain_samples bench (its first argument names the bench) takes six other named mismatch seeds, acacia, quince, hemlock, ebony, rosewood and tamarind, and its row, `gain_mismatch_samples`, holds their largest `gain_mismatch_pct` against 2 % at ss_hot, where seed alder meets the gain mismatch row and seed acacia does not.
In the `signoff sim` run of 361497d it printed 2.647 % (acacia, noise seed alder) in 40.37 CPU minutes, and the row is listed as unmet (design note "Logic: gain mismatch at ss_hot over mismatch samples").

`budget/pd_margin.py` takes the codes of all eight seeds, so `pd_margin_mv` is the smallest peak-distortion margin over every seed, sub-ADC and sampling offset, and no one seed's codes stand for the others.
Of equal margins the first in seed, offset and sub-ADC order is the worst eye.
The budget then runs `rx_model margin --terms` on that eye, states the terms as progress lines, and prints each as an extra figure with `pd_` put in front of its name (`pd_open_mv`, `pd_cursors_mv`, `pd_q_sigma_mv`, `pd_open_without_slew_mv` and so on), which the model bench passes on.
A run whose terms are missing, or whose `quantised_mv` differs from the margin by more than 0.01 mV, fails the budget.
At the codes of the seed that gives that margin it then raises Q from 4.75, each sub-ADC and offset in turn from the worst, and bisects to within 0.01 for the smallest Q at which any opening is zero or less, which it prints as `pd_margin_close_q`.
The pulse figures come from `rx_model pulse` at each seed's peaking code and sampling time, and the bench prints the largest `isi_sum` and `peak_mv` over the seeds.

The budget alone, with its eight codes files and the search for `pd_margin_close_q`, took 46.2 CPU seconds under `/usr/bin/time` on the tt parameter files of `signoff sim signoff/seaglass_rx.toml model --corner tt` on revision e526144. That bench printed `cpu_minutes` of 6.13 at tt and 6.29 at tt with wire = 2, block runs included, and 5.04 to 6.03 at the other four corners.

## Library

A Verilator bench can link `params.cpp`, `analog.cpp`, `logic.cpp` and `measure.cpp` and close the RTL's loops with the classes below (namespace `seaglass`).

| call | use |
|---|---|
| `Params read_params(path)` | reads a parameter file, throws `ParamError` |
| `Params scale_front_end(params, factor)` | high-gain or low-gain corner |
| `Receiver(params, noise_seed, prbs_seed)` | analog part, starting at symbol 0 of the PRBS7 stream |
| `set_peak(code)`, `set_trims(k, offset, gain)` | codes in force for the following samples |
| `set_lines(k, lines)` | the 38 ladder lines of sub-ADC k in the ladder's port order, as the RTL's trim decoder drives them. The thresholds follow the element states that the lines give, and false is returned when an offset line equals its complement. |
| `set_error(k, offset_volts, gain_factor)` | fault on one sub-ADC, ahead of its comparators |
| `set_phase(seconds)`, `set_auto_phase()` | fixed sampling time, or the best time for each peaking code |
| `set_noise(on)` | noise and jitter on or off |
| `held_value(params, terms, u, step, earlier3, earlier4)` | one held value through the clocked front end, as the simulation and the budget both take it |
| `peak_distortion(params, C, trims, code, time, k, settings, span, unit)` | the margin's openings; `settings` gives Q, quantisation or not, the tail bound or not, and a function that sees every enumerated pattern with its held-value bounds |
| `held_range(params, code, time)`, `without_term(params, code, term)` | the bound on the earlier held values, and parameters with one clocked term removed |
| `next_word(uint16_t therm[16])` | thermometer codes of the next 16 symbols, bit j−1 for comparator j, which is how Verilator holds a `[15:1]` vector |
| `next_word_x(int x[16])` | the same after capture (bubble correction, x = 2 code − 15) |
| `symbol(n)`, `held(n)` | sent symbol and noiseless held value of symbol n |
| `int capture(uint16_t therm)` | the RTL's capture of one code |
| `Logic` | `reset()`, `write(address, value)`, `read(address)`, `process_word(x, x_next)`, `push_word(x, word)`, and accessors for state, peak, taps, trims, flags, status, counters and lock words |

`process_word` takes the 16 x values of a word and the first x of the next word, and returns a `Word` with the word index, the state, the peaking code, the taps and trims in force while the word was processed, x, y, z, a and e for each symbol, and the flags, status and counters after it.
`push_word` holds each word until the next one arrives, so you can feed the words as they are captured.

### Closed-loop timing

A word is sampled before the previous one is processed, because the last symbol of a word needs the first of the next.
A trim or peaking change made at the end of word w therefore reaches the samples from word w + 2, one word later than the taps, which apply from word w + 1.
The RTL's own lag is longer. Every acquisition waits 16 words after its codes change, and in TRAIN the extra word delays a trim's effect on the votes by one word of the window's 16.
A register write made between two words is seen by the end-of-word step of the next word processed, so a start bit written before word w leaves RESET after word w.

### Choices where the logic contract leaves room

- Each peaking step of SEARCH and the ACQUIRE step begin on their first wait word: the peaking code is set, the trims go to offset 0 and gain 64, and c_pre, c_post and h go to 0. c_main keeps its value until an acquisition sets it.
- With the override-trims bit set, acquisition, correction and the peaking score's offset sweep leave the trims alone. With the override-taps bit set, nothing in the logic writes a tap, including the zeroing and the c_main of acquisition, so the peaking score uses the register taps.
- The PRBS checker is held cleared outside CHECK, as in the RTL, and counts bits and errors from its sync in CHECK. The clear bit zeroes the counters and every flag and restarts the polarity hunt, and keeps the checker's sync.
- A flipped bit is counted three times (at its own prediction and at the two that use it), as in any self-synchronising checker.
- Tap writes are sign-extended from the register field and limited to the tap's range (c_pre and c_post −256 to 255, h −2047 to 2047).
- The lock word count stops when LOCK is entered and reads 0 after a warm start.
- A PRBS7 period holds 31 zeros and 32 of each other level, so its mean is not zero, and the acquisition of a clean stream sets every offset code to +1. The step is common to the four sub-ADCs and does not enter the residual.
