# Model: gain trims wander after lock at tt with wire = 2

After the training with noise seed alder the model bench runs the logic's copy on for 1,000,000 symbols and prints trim_wander_codes, the largest distance of any trim from its own mean over that run. In `signoff sim signoff/seaglass_rx.toml model --corner tt` it reads 0.9939 at tt and 2.254 at tt with wire = 2, against the one code that each trim must hold after lock.

At wire = 2 the logic locks at 32,944 symbols with sub-ADC 3's gain code at 43, and the code then walks down one step at a time to 40 (mean 40.746), while sub-ADC 2's gain moves from 72 to 70. The logic never leaves LOCK and CHECK and raises no flag meanwhile. Seeds birch and cherry give 2.218 and 2.102 over the same run, and alder over 3,000,000 symbols gives 2.997 with sub-ADC 3's gain from 38 to 43, so the walk goes on and is not a settling tail of the training.

No fix was made at first. The lock test, which waits for trims and taps to hold still for eight windows, passes while these gain trims still move, so converge_symbols does not show when the gains have settled. The gain loop's threshold and window are the logic's.

The logic now shifts the trims to a slow gear 256 windows after lock, described in the note "Logic: slow gear for the trims after lock". The model bench at tt with wire = 2 then reads 0, and rx_model on the tt parameter file of the run above reads 0 as well.
