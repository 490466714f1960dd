* {{ cell }} loop gain and closed-loop bandwidth ({{ header }})

* power the cell and hold vcm at mid-rail
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {{ bias }}
vcommon vcm 0 {vdd/2}

* load in and out and break the loop between out and fb
iinput 0 in dc 0 ac 0
csrc in 0 {csrc}
cload out 0 {cload}
vfb out fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0
xdut {{ ports }} {{ cell }}

* copy C_F on a source of its own
vreference reference 0 dc 0 ac 1
xreference reference 0 cap_cmim w={{ feedback_width }} l={{ feedback_length }}

.control
* inject a voltage at the break, then a current
alter vfb acmag=1
ac dec 50 10k 10g
set voltage = $curplot
alter vfb acmag=0
alter iprobe acmag=1
ac dec 50 10k 10g

* combine both return ratios into the loop gain
let vreturn = -{$voltage}.v(out) / {$voltage}.v(fb)
let ireturn = -i(vfb) / (1 + i(vfb))
let loop = (vreturn * ireturn - 1) / (vreturn + ireturn + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi

* take the margins at the last crossings
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg when loop_db=0 fall=last
meas ac gm_hz when loop_deg=-180 fall=last
meas ac gain_db find loop_db when loop_deg=-180 fall=last
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
let gm_db = -gain_db
print pm_deg
print ugf_mhz
print gm_db

* drive in with the loop closed
alter iprobe acmag=0
alter iinput acmag=1
ac dec 50 10k 100meg

* compare the transimpedance with 1/(2 pi f C_F)
* The sweep starts above the servo's corners, and the last fall is taken, the
* highest frequency at which the transimpedance leaves the 3 dB band.
let feedback_f = -imag(i(vreference)) / (2 * pi * real(frequency))
let ratio_db = db(v(out) * 2 * pi * frequency * feedback_f)
meas ac bw_hz when ratio_db=-3 fall=last
let bw_mhz = bw_hz / 1e6
let feedback_pf = mean(feedback_f) * 1e12
print feedback_pf
print bw_mhz
.endc
.end
