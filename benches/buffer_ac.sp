CML buffer bench

* feed supply and bias
vdd vdd 0 {vdd}
ibias 0 ibias {20u/rfac}

* drive at the CTLE output common mode
vcm incm 0 0.5
vinp inp incm dc 0 ac 0.5
einn inn incm inp incm -1

x1 inp inn outp outn ibias vdd 0 rx_cml_buffer

* load with the two tracking T/Hs
cwirep outp 0 {8f*cfac}
cwiren outn 0 {8f*cfac}
rswitchp1 outp holdp1 50
rswitchp2 outp holdp2 50
rswitchn1 outn holdn1 50
rswitchn2 outn holdn2 50
choldp1 holdp1 0 {160f*cfac}
choldp2 holdp2 0 {160f*cfac}
choldn1 holdn1 0 {160f*cfac}
choldn2 holdn2 0 {160f*cfac}

* probe output impedance on a second copy
vdd2 vdd2 0 {vdd}
ibias2 0 ibias2 {20u/rfac}
x2 incm incm testp testn ibias2 vdd2 0 rx_cml_buffer
itestp 0 testp dc 0 ac 0.5
itestn testn 0 dc 0 ac 0.5

.control
set num_threads=1
echo "buffer: operating point"
op
let vout_cm = (v(outp) + v(outn)) / 2
let ibuf_ma = -i(vdd) * 1000
print vout_cm
print ibuf_ma

echo "buffer: small signal"
ac dec 40 10meg 100g
let hold_db = db(v(holdp1) - v(holdn1))
let dc_gain_db = real(hold_db[0])
let peaking_db = real(vecmax(hold_db)) - dc_gain_db
let drop_db = real(hold_db) - dc_gain_db + 3
let hz = real(frequency)
let cin = -imag(i(vinp)) / (2 * pi * hz * 0.5)
let zout = mag(v(testp) - v(testn))

* find the -3 dB point and the spot values
let bw_hz = 0
let input_cap_ff = 0
let output_impedance_ohm = 0
let output_impedance_4ghz_ohm = 0
let k = 1
while k < length(hz)
  if drop_db[k-1] >= 0 and drop_db[k] < 0
    let bw_hz = hz[k-1] + (hz[k] - hz[k-1]) * drop_db[k-1] / (drop_db[k-1] - drop_db[k])
  end
  if hz[k-1] < 1e8 and hz[k] >= 1e8
    let output_impedance_ohm = zout[k]
  end
  if hz[k-1] < 1e9 and hz[k] >= 1e9
    let input_cap_ff = cin[k] * 1e15
  end
  if hz[k-1] < 4e9 and hz[k] >= 4e9
    let output_impedance_4ghz_ohm = zout[k]
  end
  let k = k + 1
end
let bw_ghz = bw_hz / 1e9
print dc_gain_db
print bw_ghz
print peaking_db
print input_cap_ff
print output_impedance_ohm
print output_impedance_4ghz_ohm

echo "buffer: large signal"
dc vinp -0.15 0.15 0.002
let vid = 2 * v(inp, incm)
let vod = v(outp) - v(outn)

* find the inputs for +-150 mV out
let middle = (length(vid) - 1) / 2
let slope_zero = (vod[middle+1] - vod[middle-1]) / (vid[middle+1] - vid[middle-1])
let vid_pos = 0
let vid_neg = 0
let k = 1
while k < length(vid)
  if vod[k-1] < 0.15 and vod[k] >= 0.15
    let vid_pos = vid[k-1] + (vid[k] - vid[k-1]) * (0.15 - vod[k-1]) / (vod[k] - vod[k-1])
  end
  if vod[k-1] < -0.15 and vod[k] >= -0.15
    let vid_neg = vid[k-1] + (vid[k] - vid[k-1]) * (-0.15 - vod[k-1]) / (vod[k] - vod[k-1])
  end
  let k = k + 1
end
let compression_pos = 100 * (1 - 0.15 / (slope_zero * vid_pos))
let compression_neg = 100 * (1 - 0.15 / (slope_zero * abs(vid_neg)))
let gain_compression_pct = compression_pos
if compression_neg > compression_pos
  let gain_compression_pct = compression_neg
end
print gain_compression_pct
.endc

.end
