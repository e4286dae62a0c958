Termination and ESD AC bench

* Bare termination
x1 inp inn vdd 0 rx_term
iprobe inn inp dc 0 ac 1

* Termination behind its pads
* The pads make up 150 fF per side with the 35 fF of ESD.
x2 padp padn vdd 0 rx_term
cpadp padp 0 {115f*cfac}
cpadn padn 0 {115f*cfac}
ipad padn padp dc 0 ac 1

* Supply
vsupply vdd 0 {vdd}

.control
set num_threads=1

* Operating point
op
let vct = v(x1.ct)
let iterm_ua = -i(vsupply)/2*1e6
print vct
print iterm_ua

* Impedance at 4 GHz
ac lin 1 4e9 4e9
let zbare = v(inp)-v(inn)
let cesd_ff = 2*imag(1/zbare)/(2*pi*4e9)*1e15
let zdiff_4ghz_ohm = mag(v(padp)-v(padn))
print cesd_ff
print zdiff_4ghz_ohm
.endc

.end
