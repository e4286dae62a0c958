# Logic: swapped input pair trains to LOCK and never decodes

With the input pair swapped, every held value changes sign, and the logic trained to LOCK with no flag while its PRBS checker never synchronised. The equaliser, the slicer and the offset and gain votes are odd in x, so the training does not depend on the polarity. The decisions come out as 3 − a, which inverts the Gray MSB and keeps the LSB. The x^7 + x^6 + 1 prediction of every second bit then takes one inverted and one true bit and is always wrong, so the checker never finds 16 right bits in a row.

## Change

A control bit (`invert`, bit 6 of register 0x00) takes the decisions as 3 − a ahead of the checker. The trims and taps are left alone, because the loops would see the same votes in either polarity.

The sequencer hunts for the polarity in CHECK. When the checker has not synchronised within 64 words (1,024 symbols) of entering CHECK, the sequencer inverts the bit once and waits 64 words more. If the checker is still out of sync, the sync flag (status bit 11) is raised and the hunt stops. The state stays CHECK, so an input that the logic cannot decode always ends with that flag set. Writing clear drops the flag and restarts the hunt. The bit keeps its last value, so a later training starts in the polarity found.

The model's checker was found to synchronise in every state, while the RTL's is held cleared outside CHECK. The hunt counts words without sync from the start of CHECK, so the model's checker is now held cleared outside CHECK as well.

`rx_model train` and `rx_trainer` print `flag_sync_timeout` and `polarity_inverted`. A training whose checker is not in sync at the end, or whose sync flag is set, prints no `converge_symbols` and exits with status 3 (`rx_model`) or 1 (`rx_trainer`).

## Results

The logic bench (`signoff sim signoff/seaglass_rx.toml logic`) runs two new cases on the tt parameter file of the tests. In `swapped`, all four sub-ADCs see the inverted held value, and the logic locks, inverts the bit and synchronises, with no flag and no word differing from the bit-true copy. In `swapped_one`, only sub-ADC 2 is inverted. That input cannot be decoded in either polarity, and the logic still reaches LOCK at 24,752 symbols, then tries both polarities and raises the sync flag.

On the ff_hot parameter file of a model bench run, `rx_model train --error K:0:-1` for all four sub-ADCs gives `polarity_inverted = 1` and the same `converge_symbols` (22,704) as the pair as wired, and for sub-ADC 2 alone it exits with status 3 and `flag_sync_timeout = 1`.
