* {{ cell }} servo admittance at 30 Hz and 300 Hz ({{ header }})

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

* drive in with a current and start from the clamped state
iinput 0 in dc 0 ac 1
.nodeset v(in)={vdd/2} v(out)={vdd/2} v(fb)={vdd/2}

* Y = G_p (1 + w_i/s) + s C_F: its real part at 300 Hz is G_p, and Im(Y)/w = C_F - G_p w_i/w^2 at the
* two frequencies gives C_F and G_p w_i apart
.control
set num_threads=1
ac dec 1 30 300
let admittance = -1 / v(out)
let omega = 2 * pi * real(frequency)
let gp_ns = real(admittance[1]) * 1e9
let slow = imag(admittance[0]) / omega[0]
let fast = imag(admittance[1]) / omega[1]
let product = (fast - slow) / (1 / omega[0]^2 - 1 / omega[1]^2)
let cf_pf = (fast * omega[1]^2 - slow * omega[0]^2) / (omega[1]^2 - omega[0]^2) * 1e12
let wi_rad = product / real(admittance[1])
print gp_ns
print cf_pf
print wi_rad
.endc
.end
