# Lane: run time and time step

The first whole lane at tt, with ngspice's default solver and steps of at most 2 ps, had not reached the end of its 24 ns after 20 minutes. ngspice's own accounting (`rusage all` on a 0.4 ns slice) put 90 % of the time in loading the devices: about 3,000 BSIM-CMG instances, 1,740 of them in the sixty comparators and 1,140 in the four ladders, at some 3 Newton iterations a step.

Two changes brought the lane to about 24 minutes at tt. The lane and pulse decks use KLU (`.options klu`), which cut a 0.8 ns slice from over 4 minutes to under 1. The lane allows steps of up to 3 ps, which cut a 2 ns slice from 112 s to 74 s with the IP's energy within 0.04 %. With 4 ps or 5 ps steps Newton stalls in the first 10 to 40 ps ("Timestep too small" at a dielectric-loss node of the channel), and at ff_cold it stalled with 3 ps steps too, so the lane bench reruns the deck with 2 ps steps when ngspice stops that way.

## Where the time goes

A 1 ns slice of the tt lane deck, run alone with `rusage all`, took 420 time points (2.4 ps on average), 3.5 Newton iterations a point and 29 ms of device loading an iteration, which is about 10 us for each BSIM-CMG evaluation. Factoring and solving the matrix took under 7 % of the time. The cost of a lane is therefore close to devices × time points × iterations × 10 us, and the number of devices is the only one of these that the design sets.

## Attempts against the target of about 6 CPU minutes

The run before the changes was `signoff sim signoff/seaglass_rx.toml lane --corner tt`, which ran tt at wire = 1 and 2 side by side, and attempts 1 and 2 were `signoff sim signoff/seaglass_rx.toml lane --corner tt --at wire=1`, all on the schematic with two to four other single-thread ngspice runs on the 8 cores, so the times carry some 10 to 20 % of load noise. The CPU time is that of the bench's single-thread ngspice runs, the pulse runs and the lane run. Neither attempt moved a figure: every run at wire = 1 gave 0 errors in 320 bits, 0 with the capture moved by -150 and +150 ps, an eye of 43.22 mV, 0.4928 pJ/bit and 29.77 mVpp of ripple.

| run | pulse runs (s) | lane run (s) | CPU a corner (min) |
|---|---|---|---|
| before, rerun on the same machine | 232 | about 1,360 | 26.6 |
| 1: trim decoders moved into the logic | 236 | 1,153 | 23.0 |
| 2: start-up of 1.5 ns, pulse record of 2.2 ns | 227 | 1,029 | 20.9 |

1. The ladders' thermometer decoders held 128 devices a ladder that are static in the lane. The logic now decodes the trims, and rx_ref_ladder takes the segmented lines, so it holds 157 devices in place of 285 and the lane 2,551 in place of 3,063. The ladder bench gives the same figures at tt, within 4 nV.
2. Over each 2 ns period of the word clock the rail ripple is 33.3 mVpp in the first, which holds the aggressor's start, and 29.5 mVpp in every later one, and the ripple measured from 1.5 ns (29.77 mVpp) equals the one measured from 3 ns. The channel's pulse is spent within ten symbols, so 1.5 ns of start-up is enough ahead of the judged window. The pulse runs need only the tenth post-cursor, so they stop at 2.2 ns, and a record too short for it now fails.
3. Longer steps. With a maximum step of 4 ps or more, the deck stops in the first 40 ps. At t = 0 the four phases are low, so every comparator starts in evaluation, balanced at its metastable point, and the latches flip within one step. Setting each latch's first two nodes by `.ic` and tightening `chgtol` to 1e-16 let the deck run 2 ns with 10 ps steps, but the step then stayed near 2.1 ps under ngspice's own error control and each point took 4.4 iterations in place of 3.5. A 1 ns slice cost 70 s against 63 s with the 3 ps cap, so this attempt saved nothing and was not taken. At ff_cold, where the bench already falls back to 2 ps steps, 3 ps steps fail at 9 ps. With the four phases started high, so that every comparator sits in reset at the operating point, the ff_cold deck got past the start but failed at the first decision (445 ps), because the latches there regenerate within one 3 ps step. The bench kept its phases and its 2 ps rerun for the StrongARM, and starts the phases high since the comparator took its amplifier (design note "Lane: no operating point at ff_cold with the comparator's amplifier").

The default `chgtol` of 1e-14 C is far above the charge on a transistor node here, so the error control never shortens a step there and the 3 ps cap sets the step alone. The whole lane at tt with `chgtol=1e-18` and the same 3 ps cap (2,805 s in place of 954 s) gave 0 errors in 320 bits, an eye of 43.11 mV against 43.22, 0.4932 pJ/bit against 0.4928 and 29.80 mVpp against 29.77, so the default tolerance holds the lane's figures, although the buffer output differed by up to 7.8 mV in a short slice of the same comparison.

## What is left

With 2,551 devices, 9,400 points over 22.5 ns and 3.5 iterations a point, the lane costs at least 14 CPU minutes at 10 us an evaluation, so the target of about 6 CPU minutes for the pulse runs and the lane together would leave the lane some 3 minutes, fewer than about 600 devices, which the sixty comparators alone exceed. The next cut is the comparators' own clock inverter and dummy driver (4 of their 29 devices), which repeat one function fifteen times in every sub-ADC and would be shared in the clock buffer, for about 9 % of the lane. The target stays listed as unmet in signoff/pending with these three attempts.

## With the logic and the model

The lane bench starts from the model's block runs at its corner (about 8.4 CPU minutes at tt: 3.6 for the pulse responses, 2 for the comparator search, 1.2 for the hold-node search, 1.2 for noise, transfer and ladders), and the lane deck runs to 26.9 ns instead of 22 ns, because the co-simulated logic counts a word 3.875 ns after its last symbol and the checker needs a word of sync before the first judged one. In `signoff sim signoff/seaglass_rx.toml lane --corner tt --at wire=1` on the schematic, with other runs on the machine, the block runs took 503 s and the lane 1,379 s, 31.4 CPU minutes in all against the 10 of RV-1.

The block runs were for a time made once for each corner and wire factor and read by the lane, model, sndr and pulse benches (design note "CI: the run outgrew its time limit"), and each bench makes its own again since that store was taken out. The comparator's amplifier has since grown the lane to 3,565 transistors, and the tt deck took 1,503 s at a load of 8 in the CI run of 5830b09. No further cut of the deck itself was tried, so the row stays unmet.

The deck now judges eight words and replays the logic after it, which brought it to 19.5 ns (design note "Lane: deck length and cost").
