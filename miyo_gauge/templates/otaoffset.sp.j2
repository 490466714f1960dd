* {{ cell }} input offset as a follower ({{ header }})

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {{ bias }}

* follower held at mid-rail, with its load
vinput inp 0 dc {vdd/2}
vfollow inn out 0
cload out 0 2p
xdut {{ ports }} {{ cell }}

* offset as out minus inp
.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc
.end
