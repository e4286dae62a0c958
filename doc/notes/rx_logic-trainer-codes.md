# Logic: the lane's codes from the RTL

The lane and sndr benches took their codes from the model's bit-true copy of the logic (`rx_model train`), so the codes that reached the transistor lane were never the RTL's own.
The two trainings do not end on the same codes, because the copy's own loop applies a trim or peaking change to the analog part on a word boundary, while the RTL's ladder lines reach the model on the falling edge of the word clock, and the analog streams part after the first change.

Both were run with noise seed alder for 131,072 symbols on three parameter files.

| parameter file | converge_symbols, copy / RTL | codes that differ, copy / RTL | offset_residual_mv, copy / RTL | gain_mismatch_pct, copy / RTL |
|---|---|---|---|---|
| tt of the project's tests | 26800 / 24752 | code_offset_0 −8 / −9 | 0.4244 / 0.3928 | 0.9861 / 1.088 |
| tt, fresh from the model bench | 28848 / 28848 | code_offset_1 −1 / −2, code_gain_3 44 / 43 | 1.048 / 0.8922 | 2.444 / 2.211 |
| tt at wire = 2, fresh from the model bench | 28848 / 28848 | gains 84, 56, 72, 43 / 86, 57, 73, 44, c_pre 0 / −1, c_main 284 / 285, c_post 4 / 5, h −32 / −40 | 0.9605 / 1.002 | 2.448 / 2.738 |

The RTL is now built once by make with Verilator and linked with the model as the trainer (`build/verilator/rx_trainer`), which closes the RTL's loops around the model's analog part as the logic bench does.
`receiver_model::train` runs it and fails when it is not built.
Every RTL word is replayed through the bit-true copy in the same run (8,206 words compared, none differing, in each run above), and a word that differs, a training that never locks or one that reaches LOCK through the time-out stops the bench.
A training takes 0.4 to 0.6 s of CPU against 0.2 to 0.5 s for the copy, and the Verilator build about 43 s.

The design review's "Review of the trained lane" (RT-9) found that a logic-bench case with an offset of 10⁶ mV printed a residual of 1.5 × 10¹⁸ mV and passed.
A case with an offset beyond the 160 mV full scale, or a gain or front-end factor outside 0.5 to 2, is now refused with a message before any case runs.
