Bias and common-mode reference bench

* feed the rail, with ripple in the transient only
vdd vdd 0 dc {vdd} sin({vdd} 0.015 500meg 2n)
vsupplybias vdd vddbias 0
iref 0 iref {20u/rfac}

xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vddbias 0 rx_bias
cvcm vcm 0 {20f*cfac}

* load each output with a consumer diode
vmeterctle ictle ctlepin 0
vmeterbuf ibuf bufpin 0
vmeterlad0 ilad0 lad0pin 0
vmeterlad1 ilad1 lad1pin 0
vmeterlad2 ilad2 lad2pin 0
vmeterlad3 ilad3 lad3pin 0
Nctle1 ctlepin ctlepin ctlemid 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nctle2 ctlemid ctlepin 0 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nlad0a lad0pin lad0pin lad0mid 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nlad0b lad0mid lad0pin 0 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nlad1a lad1pin lad1pin lad1mid 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nlad1b lad1mid lad1pin 0 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nlad2a lad2pin lad2pin lad2mid 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nlad2b lad2mid lad2pin 0 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nlad3a lad3pin lad3pin lad3mid 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nlad3b lad3mid lad3pin 0 0 nmos_lvt l=20n nfin=10 nf=1 m=1

* ramp a second copy's rail to check start-up
vramp ramp 0 dc 0
eramp vddramp 0 ramp 0 {vdd}
iramp 0 irefstart {20u/rfac}
xbiasstart irefstart ictlestart ibufstart ilad0start ilad1start ilad2start ilad3start vcmstart vddramp 0 rx_bias
vmeterstart ictlestart startpin 0
Nstart1 startpin startpin startmid 0 nmos_lvt l=20n nfin=10 nf=1 m=1
Nstart2 startmid startpin 0 0 nmos_lvt l=20n nfin=10 nf=1 m=1

* bias a real buffer from ibuf
vinputcm incm 0 0.5
xbuffer incm incm outp outn bufpin vdd 0 rx_cml_buffer
cwirep outp 0 {8f*cfac}
cwiren outn 0 {8f*cfac}

.control
set num_threads=1
echo "bias: operating point"
op
let ictle_ua = i(vmeterctle) * 1e6
let ibuf_ua = i(vmeterbuf) * 1e6
let ilad0_ua = i(vmeterlad0) * 1e6
let ilad3_ua = i(vmeterlad3) * 1e6
let outputs_ua = (i(vmeterctle) + i(vmeterbuf) + i(vmeterlad0) + i(vmeterlad1) + i(vmeterlad2) + i(vmeterlad3)) * 1e6
let bias_own_ua = i(vsupplybias) * 1e6 - outputs_ua
let vcm = v(vcm)
let buffer_cm = (v(outp) + v(outn)) / 2
let vcm_error_mv = (vcm - buffer_cm) * 1000
print ictle_ua
print ibuf_ua
print ilad0_ua
print ilad3_ua
print bias_own_ua
print vcm
print vcm_error_mv

* sweep the copy's rail up from zero, each step starting from the last
echo "bias: start-up ramp"
dc vramp 0 1 0.01
let ictle_startup_ua = i(vmeterstart)[length(i(vmeterstart)) - 1] * 1e6
print ictle_startup_ua

* compare under 30 mVpp of rail ripple
echo "bias: rail ripple"
tran 2p 12n 0 2p
let difference_mv = (v(vcm) - (v(outp) + v(outn)) / 2) * 1000
let settled = difference_mv[length(difference_mv) / 2, length(difference_mv) - 1]
let high = vecmax(settled)
let low = vecmin(settled)
let vcm_ripple_error_mv = high
if abs(low) > high
  let vcm_ripple_error_mv = abs(low)
end
print vcm_ripple_error_mv
.endc

.end
