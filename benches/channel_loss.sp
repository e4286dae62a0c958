Seaglass-rx channel loss

* The channel is the bench's and the same at every corner, so no corner parameter enters.
.include channel/rx_channel.spice

* differential source, 2 x 50 ohm
vp sp 0 dc 0 ac 1
vn sn 0 dc 0 ac 1 180
rsp sp inp 50
rsn sn inn 50

xchannel inp inn outp outn rx_channel

* far-end termination
rlp outp 0 50
rln outn 0 50

.control
set num_threads=1

* SDD21 at 2 and 4 GHz
* Drive 2 V differential so the far-end differential voltage reads SDD21 directly.
* Sweep three points, because ngspice returns a single row for a two-point sweep.
ac lin 3 2g 4g
let insertion = -db(v(outp) - v(outn))
let loss_2ghz = insertion[0]
let loss_4ghz = insertion[2]
echo loss_2ghz_db = $&loss_2ghz
echo loss_4ghz_db = $&loss_4ghz
.endc

.end
