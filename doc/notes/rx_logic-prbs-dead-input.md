# Logic: PRBS checker on a dead input

With the co-simulated logic, a lane variant whose latched codes read zero at the capture edge was counted as 320 bits without error. Every symbol decoded to level 0, the Gray bits were all zero, and the x^7 + x^6 + 1 prediction of an all-zero history is zero, so the self-synchronising checker locked onto the all-zero state and matched every bit.

PRBS7 never holds seven zeros in a row, so the checker now takes a bit as right only when it matches its prediction and the last seven bits are not all zero. A dead input then never synchronises, and counts errors once in sync. The C++ copy of the logic makes the same test. The lane bench counts every judged bit as an error when its checker has not synchronised, because then nothing was compared.
