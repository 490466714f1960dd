* {{ cell }} operating point ({{ header }})

* power the cell and hold vcm at mid-rail
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {{ bias }}
vcommon vcm 0 {vdd/2}

* load in and out and join out to fb
csrc in 0 {csrc}
cload out 0 {cload}
vfb out fb 0
xdut {{ ports }} {{ cell }}

* read the supply current and the two levels
.control
op
let idd_ma = -i(vsupply) * 1e3
let vout_v = v(out)
let vin_v = v(in)
print idd_ma
print vout_v
print vin_v
.endc
.end
