# Flow: a fault that stops the flow leaves no figure

The flow's fault creates the phase clocks on ports ph0 to ph3, where the logic has one port ph[3:0], so every capture flop, the retiming and the word clock are left without a clock. The flow bench found the five problems in its check of the constraints after synthesis and stopped with a non-zero exit, and the fault was planted against the row flow_route.

In the CI run of aba366d the fault check failed: with the bench's exit non-zero, signoff took none of its figures, and a row with no value is not a row that went from pass to fail. The flow rows for slack already fail on the real logic, so no flow row could show the fault by its value.

The bench now prints the count of constraint problems as its first figure, `constraint_problems`, held by the project's own row flow_constraints at 0. With a problem it prints the problems, leaves out the routing and slack figures, so that their rows fail for want of a value, and ends with exit 0. The fault is judged on flow_constraints. The fault's own run on a patched copy (`signoff sim signoff/seaglass_rx.toml flow` on the working tree after aba366d) is the only run of the mend so far.
