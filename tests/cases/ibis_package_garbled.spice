* Test case: a supply package with its inductor missing

.subckt rx_package vext vdd_die vss
rpackage vext feed 0.2
cdie vdd_die vss 1.37n
cdamped vdd_die damp 2.7n
rdamp damp vss 0.3
.ends
