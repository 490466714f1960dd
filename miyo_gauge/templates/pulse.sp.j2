* {{ cell }} step for a charge pulse in either direction ({{ header }})

* power the cell and hold vcm at mid-rail
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {{ bias }}
vcommon vcm 0 {vdd/2}

* drive in with a pulse of exactly ipulse times tpulse
* The flat top is shortened by one edge so that the two 10 ns edges add the
* missing charge.
.param direction=1
iinput 0 in dc 0 ac 0 pulse(0 {direction*ipulse} 10u 10n 10n {tpulse-10n} 1)
csrc in 0 {csrc}
cload out 0 {cload}
vfb out fb 0
xdut {{ ports }} {{ cell }}

* copy C_F on a source of its own
vreference reference 0 dc 0 ac 1
xreference reference 0 cap_cmim w={{ feedback_width }} l={{ feedback_length }}

* pass the timing and charge to the control section
.csparam pulse_end={10u + tpulse}
.csparam read_time={10u + tpulse + {{ read_delay }}}
.csparam stop_time={10u + tpulse + {{ read_delay }} + 1u}
.csparam charge={ipulse*tpulse}

.control
* measure C_F at this corner
ac lin 1 100k 100k
let feedback_f = -imag(i(vreference)) / (2 * pi * real(frequency))
let feedback_pf = feedback_f * 1e12
let ideal_v = charge / feedback_f
print feedback_pf
print ideal_v
set reference = $curplot

* step out for a positive pulse, from rest
tran 10n $&stop_time 0 50n
meas tran before_v find v(out) at=10u
meas tran after_v find v(out) at=$&read_time
set positive = $curplot

* repeat for a negative pulse, from rest
alterparam direction=-1
reset
tran 10n $&stop_time 0 50n
meas tran before_v find v(out) at=10u
meas tran after_v find v(out) at=$&read_time

* a positive pulse into in moves out down
let ideal_v = {$reference}.ideal_v
let plus_err_pct = 100 * ({$positive}.before_v - {$positive}.after_v - ideal_v) / ideal_v
let minus_err_pct = 100 * (after_v - before_v - ideal_v) / ideal_v
print plus_err_pct
print minus_err_pct

* take the worse direction
let plus_size = abs(plus_err_pct)
let minus_size = abs(minus_err_pct)
let err_pct = (plus_size + minus_size + abs(plus_size - minus_size)) / 2
print err_pct
.endc
.end
