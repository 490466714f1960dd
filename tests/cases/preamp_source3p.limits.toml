# A variant of the preamplifier limits with a still larger source: csrc of 3 pF in every row instead of 1 pF.
# Voltage-clamp preamplifier specification
#
# The source model is a 1 pF capacitor from in to ground (csrc) and the
# output carries 2 pF (cload). Both reach the benches as parameters, so
# every bench uses exactly these values.
#
# The rows in_1k_100k, bw, startup, psrr and recovery are this project's
# own additions. The yield row is measured outside CI by make yield,
# which writes the report that its bench reads.

include = "signoff/corners.toml"
kind = "analog"

[[spec]]
name = "vn_1meg"
about = "OTA input voltage noise at 1 MHz, measured on the OTA cell alone"
figure = "otanoise.vn_1meg_nv"
max = 6.0
unit = "nV/rtHz"
cell = "preamp_ota"
at = {vdd = [1.08, 1.2]}

[[spec]]
name = "in_1k_1meg"
about = "integrated input current noise, 1 kHz to 1 MHz"
figure = "noise.in_1k_1meg_pa"
max = 60.0
unit = "pA rms"
cell = "preamp"
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p"}

[[spec]]
name = "in_1k_100k"
about = "integrated input current noise, 1 kHz to 100 kHz"
figure = "noise.in_1k_100k_pa"
max = 6.0
unit = "pA rms"
cell = "preamp"
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p"}

[[spec]]
name = "pm"
about = "loop phase margin"
figure = "loop.pm_deg"
min = 50.0
unit = "deg"
cell = "preamp"
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p"}

[[spec]]
name = "bw"
about = "frequency where the transimpedance falls 3 dB below 1/(2 pi f C_F)"
figure = "loop.bw_mhz"
min = 1.0
unit = "MHz"
cell = "preamp"
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p"}

[[spec]]
name = "idd"
about = "supply current"
figure = "op.idd_ma"
max = 2.0
unit = "mA"
cell = "preamp"
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p"}

[[spec]]
name = "offset"
about = "input offset V(in) - V(vcm), 3 sigma about the mean of 40 samples"
figure = "offset.vos_mv"
min = -5.0
max = 5.0
unit = "mV"
cell = "preamp"
samples = 40
statistic = "3sigma"
corners = ["ss_cold", "ss_hot"]
reason = "the specification holds offset at 1.08 V in the slow corner only"
at = {vdd = 1.08, csrc = "3p", cload = "2p"}

[[spec]]
name = "pulse"
about = "output step for a 4 nA, 10 us pulse in either direction, against I t / C_F"
figure = "pulse.err_pct"
max = 2.0
unit = "%"
cell = "preamp"
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p", ipulse = "4n", tpulse = "10u"}

[[spec]]
name = "startup"
about = "time for in to settle within 1 mV of vcm after a 10 us supply ramp"
figure = "startup.settle_ms"
max = 20.0
unit = "ms"
cell = "preamp"
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p"}

[[spec]]
name = "pm_6p"
about = "loop phase margin with a 6 pF membrane source"
figure = "loop.pm_deg"
min = 50.0
unit = "deg"
cell = "preamp"
stretch = true
at = {vdd = [1.08, 1.2], csrc = "6p", cload = "2p"}

[[spec]]
name = "floor_10k"
about = "input current noise density at 10 kHz"
figure = "noise.in_10k_fa"
max = 15.0
unit = "fA/rtHz"
cell = "preamp"
stretch = true
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p"}

[[spec]]
name = "area"
about = "layout area"
figure = "preamp.area_um2"
max = 40000.0
unit = "um2"
stretch = true

[[spec]]
name = "psrr"
about = "supply rejection at 10 kHz, referred to the clamp input"
figure = "psrr.psrr_10k_db"
min = 40.0
unit = "dB"
cell = "preamp"
stretch = true
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p"}

[[spec]]
name = "recovery"
about = "time for in to return within 1 mV of vcm after a 100 us, 4 nA overload"
figure = "startup.recover_ms"
max = 5.0
unit = "ms"
cell = "preamp"
stretch = true
at = {vdd = [1.08, 1.2], csrc = "3p", cload = "2p"}

[[spec]]
name = "yield"
about = "share of 500 fixed-seed mismatch samples at 1.08 V that meet every binding row, from make yield"
figure = "yield.yield_pct"
min = 95.0
unit = "%"
cell = "preamp"
stretch = true
corners = ["tt"]
reason = "make yield measures this outside CI at the typical corner, and the bench reads its report"
at = {vdd = 1.08}
