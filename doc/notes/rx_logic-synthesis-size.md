# Logic: synthesis size and time

The first RTL came to about 60,000 gates in Yosys, and ABC's default script on it was still running after 17 minutes. Most of it was the equaliser's 48 multiplications a word (three taps on sixteen symbols) and the acquisition's five divisions, all combinational because the results apply on the next word.

The equaliser now takes each product from a table of the tap times the sixteen possible values of x, and the divisions are long divisions of exact width. The design is about 43,000 cells (975 flops), and the synthesis check uses the shorter ABC script `+strash;dc2;map`. Timing through the kit's flow is not run yet.
