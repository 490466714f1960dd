* {{ cell }} input current noise ({{ header }})

* power the cell and hold vcm at mid-rail
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {{ bias }}
vcommon vcm 0 {vdd/2}

* drive in from a current source, load out and join it to fb
iinput 0 in dc 0 ac 1
csrc in 0 {csrc}
cload out 0 {cload}
vfb out fb 0
xdut {{ ports }} {{ cell }}

.control
* integrate the input-referred noise over both bands
noise v(out) iinput dec 50 1k 1meg
let in_1k_1meg_pa = inoise_total * 1e12
print in_1k_1meg_pa
noise v(out) iinput dec 50 1k 100k
let in_1k_100k_pa = inoise_total * 1e12
print in_1k_100k_pa

* read the density at 10 kHz
noise v(out) iinput lin 1 1e4 1e4
let in_10k_fa = inoise_spectrum * 1e15
print in_10k_fa
.endc
.end
