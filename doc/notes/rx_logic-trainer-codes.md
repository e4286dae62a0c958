# Logic: the lane's codes from the RTL

The lane and sndr benches took their codes from the model's bit-true copy of the logic (`rx_model train`), so the codes that reached the transistor lane were never the RTL's own.
The two trainings do not end on the same codes, because the copy's own loop applies a trim or peaking change to the analog part on a word boundary, while the RTL's ladder lines reach the model on the falling edge of the word clock, and the analog streams part after the first change.

On the tt parameter file of the project's tests, noise seed alder and 131,072 symbols, the copy locked after 26,800 symbols and the RTL after 24,752, and the RTL ended with code_offset_0 at −9 against −8, every other code equal.
On a fresh tt parameter file at wire = 2 (model bench at tt), both locked after 28,848 symbols, but the RTL ended with the four gain codes one or two codes higher (86, 57, 73, 44 against 84, 56, 72, 43), c_main 285 against 284, c_pre −1 against 0, c_post 5 against 4 and h −40 against −32.
Its gain mismatch after correction was 2.738 % against the copy's 2.448 %.

The RTL is now built once by make with Verilator and linked with the model as the trainer (`build/verilator/rx_trainer`), which closes the RTL's loops around the model's analog part as the logic bench does.
`receiver_model::train` runs it and fails when it is not built.
Every RTL word is replayed through the bit-true copy in the same run (8,206 words compared, none differing, in each run above), and a word that differs, a training that never locks or one that reaches LOCK through the time-out stops the bench.

The design review's "Review of the trained lane" (RT-9) found that a logic-bench case with an offset of 10⁶ mV printed a residual of 1.5 × 10¹⁸ mV and passed.
A case with an offset beyond the 160 mV full scale, or a gain or front-end factor outside 0.5 to 2, is now refused with a message before any case runs.
