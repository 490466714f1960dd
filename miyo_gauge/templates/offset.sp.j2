* {{ cell }} input offset ({{ header }})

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

* start the op from the clamped state, which a sample that fails gmin and source stepping can miss for a latched out
.nodeset v(in)={vdd/2} v(out)={vdd/2} v(fb)={vdd/2}

* The servo's stacks carry picoamperes, where ngspice's default gmin of 1 pS across each junction is a
* few percent of their conductance and Newton fails on some mismatch samples, so gmin is held at 10 fS.
.option gmin=1e-14

* take the offset as in minus vcm
.control
op
let vos_mv = (v(in) - v(vcm)) * 1e3
print vos_mv
.endc
.end
