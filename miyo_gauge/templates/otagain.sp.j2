* {{ cell }} open-loop gain with its output held by a follower at DC ({{ header }})

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {{ bias }}

* inputs, with the stimulus coupled into inn
vinput inp 0 dc {vdd/2}
vstimulus stimulus 0 dc 0 ac 1
ccouple stimulus inn 1

* follower path, closed at DC only
* The 1e9 H and 1 F corner lies near 5 uHz, so the loop is open well below 10 Hz.
* At DC, out settles at inp plus vshift.
vshift out held dc 0
lfollow held inn 1e9
cload out 0 2p
xdut {{ ports }} {{ cell }}

* gain from inn to out, with out at vcm, 0.27 V below and 0.27 V above
.control
ac dec 20 1 1e9
let gain = db(v(out) / v(inn))
meas ac gain_mid_db find gain at=10
meas ac gbw_hz when gain=0 fall=1
set mid = $curplot

alter vshift dc = -0.27
ac dec 20 1 1e9
let gain = db(v(out) / v(inn))
meas ac gain_low_db find gain at=10
set low = $curplot

alter vshift dc = 0.27
ac dec 20 1 1e9
let gain = db(v(out) / v(inn))
meas ac gain_high_db find gain at=10

* take the least gain
* An if on a missing vector reads as false, so the least is built from
* abs() instead, and a failed measure leaves gain_db undefined.
let gain_mid_db = {$mid}.gain_mid_db
let gain_low_db = {$low}.gain_low_db
let gbw_mhz = {$mid}.gbw_hz / 1e6
let gain_outer_db = (gain_low_db + gain_high_db - abs(gain_low_db - gain_high_db)) / 2
let gain_db = (gain_outer_db + gain_mid_db - abs(gain_outer_db - gain_mid_db)) / 2
print gbw_mhz
print gain_mid_db
print gain_low_db
print gain_high_db
print gain_db
.endc
.end
