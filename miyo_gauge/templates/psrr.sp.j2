* {{ cell }} supply rejection at 10 kHz ({{ header }})

* power the cell and hold vcm at mid-rail
vsupply vdd 0 dc {vdd} ac 0
vground vss 0 0
ibias vdd ibias {{ bias }}
vcommon vcm 0 dc {vdd/2} ac 0

* load in and out and join out to fb
csrc in 0 {csrc}
cload out 0 {cload}
vfb out fb 0
xdut {{ ports }} {{ cell }}

.control
* ripple the supply with vcm held
alter vsupply acmag=1
ac lin 1 10k 10k
set supply = $curplot

* ripple vcm alone
alter vsupply acmag=0
alter vcommon acmag=1
ac lin 1 10k 10k

* refer the supply response at out to vcm
let supply_gain_db = db({$supply}.v(out))
let vcm_gain_db = db(v(out))
let psrr_10k_db = vcm_gain_db - supply_gain_db
print supply_gain_db
print vcm_gain_db
print psrr_10k_db
.endc
.end
