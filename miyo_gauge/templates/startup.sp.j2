* {{ cell }} start-up and overload recovery ({{ header }})

* ramp the supply, bias and vcm over 10 us, or hold them when powered
.param powered=0 start=0 overload=0
vsupply vdd 0 pwl(0 {powered*vdd} 10u {vdd})
vground vss 0 0
ibias vdd ibias pwl(0 {powered*{{ bias }}} 10u {{ bias }})
vcommon vcm 0 pwl(0 {powered*vdd/2} 10u {vdd/2})

* charge csrc to its start level and overload in for 100 us from 100 us
* The ic on csrc is read only with uic, so the overload runs start from
* their operating point.
iinput 0 in pulse(0 {overload} 100u 10n 10n 99.99u 1)
csrc in 0 {csrc} ic={start}
cload out 0 {cload}
vfb out fb 0
xdut {{ ports }} {{ cell }}

* Integrate with Gear's method at a tenth of the default relative tolerance and an absolute current
* tolerance of 1 fA, with 1 fF from every node to ground. The servo's stacks carry picoamperes on inner
* nodes of well under 1 fF, and with the defaults the run stopped on a timestep too small at ibias at one
* or more corners. The default 1 pA tolerance is as large as the servo's currents, and 1 fF is under a
* thousandth of the capacitance at in, out and the servo's hold.
.option method=gear reltol=1e-4 abstol=1e-15 cshunt=1e-15

* pass the levels to the control section
.csparam supply={vdd}

.control
* start up with in below vcm, then above, each from zero
tran 1u 25.01m 0 10u uic
let error = abs(v(in) - v(vcm))
meas tran settle_s when error=1e-3 fall=last
meas tran tail_v max error from=23m to=25m
set below = $curplot
alterparam start=$&supply
reset
tran 1u 25.01m 0 10u uic
let error = abs(v(in) - v(vcm))
meas tran settle_s when error=1e-3 fall=last
meas tran tail_v max error from=23m to=25m
set above = $curplot

* overload in each direction from rest
alterparam start=0
alterparam powered=1
alterparam overload=4n
reset
tran 100n 10.21m 0 2u
let error = abs(v(in) - v(vcm))
meas tran recover_s when error=1e-3 fall=last
meas tran tail_v max error from=8.2m to=10.2m
set positive = $curplot
alterparam overload=-4n
reset
tran 100n 10.21m 0 2u
let error = abs(v(in) - v(vcm))
meas tran recover_s when error=1e-3 fall=last
meas tran tail_v max error from=8.2m to=10.2m
set negative = $curplot

* keep only runs that stay within 1 mV to their end
* A run whose tail leaves the band gets no time, so the figures below fail.
let below_tail_v = {$below}.tail_v
let above_tail_v = {$above}.tail_v
let positive_tail_v = {$positive}.tail_v
let negative_tail_v = {$negative}.tail_v
if below_tail_v < 1e-3
  let below_ms = ({$below}.settle_s - 10u) * 1e3
end
if above_tail_v < 1e-3
  let above_ms = ({$above}.settle_s - 10u) * 1e3
end
if positive_tail_v < 1e-3
  let positive_ms = ({$positive}.recover_s - 200u) * 1e3
end
if negative_tail_v < 1e-3
  let negative_ms = ({$negative}.recover_s - 200u) * 1e3
end
print below_ms
print above_ms
print positive_ms
print negative_ms

* take the worse start and the worse direction
let settle_ms = (below_ms + above_ms + abs(below_ms - above_ms)) / 2
let recover_ms = (positive_ms + negative_ms + abs(positive_ms - negative_ms)) / 2
print settle_ms
print recover_ms
.endc
.end
