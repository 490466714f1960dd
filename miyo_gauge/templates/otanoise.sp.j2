* {{ cell }} input voltage noise as a follower ({{ header }})

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {{ bias }}

* follower driven at mid-rail, with its load
vinput inp 0 dc {vdd/2} ac 1
vfollow inn out 0
cload out 0 2p
xdut {{ ports }} {{ cell }}

* noise referred to inp at 1 MHz and 10 kHz
.control
noise v(out) vinput lin 1 1e6 1e6
let vn_1meg_nv = inoise_spectrum * 1e9
print vn_1meg_nv
noise v(out) vinput lin 1 1e4 1e4
let vn_10k_nv = inoise_spectrum * 1e9
print vn_10k_nv
.endc
.end
