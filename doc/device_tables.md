# Device tables

The sizer reads its transistors from the project's own gm/ID tables of `sg13_lv_nmos` and `sg13_lv_pmos`. You build them with `make tables` (or `miyo-gauge gmid`), and `make` builds them before it draws anything. The tables land in `build/gmid/`, one file a device, corner and temperature, and they are never committed.

## Sweep

Every table is one ngspice run at one cornerMOSlv corner and one temperature. The deck holds 33 devices of W = 5 µm and one finger, one for each pair of length and body bias, and sweeps them together in a nested DC sweep.

| axis | values |
|---|---|
| corner | tt, ss, ff, sf, fs |
| temperature | -20 °C, 27 °C, 85 °C |
| L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 5 µm |
| VSB | 0, 0.2 and 0.4 V |
| VGS | 0 V to 1.2 V in 10 mV steps |
| VDS | 50 mV to 1.2 V in 50 mV steps |

Each point stores ID, gm, gds, gmb, Cgg, Cgs, Cgd, VT, the thermal noise sid, the flicker noise sfl and the gate current, read from the PSP device's operating-point values (`ids`, `gm`, `gds`, `gmb`, `cgg`, `cgs`, `cgd`, `vth`, `sid`, `sfl`, `ige`). The PMOS values are stored as magnitudes, and its axes are the magnitudes of VGS, VDS and VSB. That makes 2 devices times 15 corners and temperatures, or 30 runs, spread over a process pool as large as the machine's cores, each in its own folder under `build/gmid/runs/` and on one thread. A run that fails or prints an error stops the build and names its folder. Nothing is retried.

Each table carries a manifest of the kit (a digest of its MOS model files and the PSP library), the version that `ngspice -v` prints and the sweep plan. A table whose manifest differs from the current one is swept again, and the look-up refuses it until then. `build/gmid/manifest.json` holds the current manifest in readable form.

## Look-up

`miyo_gauge.gmid.Table(device, corner, temperature)` gives any stored quantity, and VGS, as a function of gm/ID, L, VDS and VSB. Each VGS column is first mapped onto a gm/ID axis of 2 S/A to 31 S/A in 0.2 S/A steps, along its falling branch above the gm/ID peak, by monotone cubic interpolation. The look-up then interpolates linearly on that regular grid in gm/ID, log L, VDS and VSB. Quantities that move by decades (ID, gm, gds, gmb, Cgg, Cgs, sid, sfl and the gate current) are interpolated as logarithms. `density()` gives the drain current per metre of width.

A request outside a swept range raises an error that names the axis and the range, and a gm/ID that the device does not reach at that L, VDS and VSB raises an error too. Nothing is extrapolated. Note that the gm/ID axis is ill-conditioned near each column's peak, in weak inversion, where the current moves by decades for a small change in gm/ID. Held against `direct_point()` at the same place, a look-up of sg13_lv_nmos at tt, 27 °C, 27.9 S/A, L = 0.2 µm, VDS = 0.9 V and VSB = 0.05 V read ID 7.3 % low, so size in moderate inversion where you can.

## Agreement with direct runs

`tests/test_gmid.py` holds two table points against direct runs of the same device. The direct run sweeps VGS in 1 mV steps to find the gm/ID of the point and then takes the operating point there. Both lie at gm/ID = 15 S/A, L = 1 µm and VDS = 0.6 V. The second one, at VSB = 0.1 V, lies between two swept body biases, so it exercises the interpolation.

| device | corner | VSB | largest error over VGS, ID, gm, gds, gmb, Cgg, Cgs, VT, sid, sfl and the gate current |
|---|---|---|---|
| sg13_lv_nmos | tt, 27 °C | 0 V | 0.001 % |
| sg13_lv_pmos | tt, 27 °C | 0 V | under 0.001 % |
| sg13_lv_nmos | ss, -20 °C | 0.1 V | 0.52 % (gate current), 0.28 % (gmb), all others 0.13 % or less |
| sg13_lv_pmos | ss, -20 °C | 0.1 V | 0.53 % (gate current), 0.33 % (gmb), all others 0.11 % or less |

The figures are those that `pytest -s -k direct tests/test_gmid.py` printed on this machine for the tables of this release. The test holds every quantity within 1 %.

## Charts

`miyo-gauge gmid --plot` writes the charts below, at tt, 27 °C, VDS = 0.6 V and VSB = 0, into `doc/figures/`.

![sg13_lv_nmos at tt and 27 C](figures/gmid_sg13_lv_nmos.png)

![sg13_lv_pmos at tt and 27 C](figures/gmid_sg13_lv_pmos.png)

## Build time

`make bench-tables JOBS=2` sweeps the whole set again into `build/gmid-bench/` and prints the number of runs and the time. It is a benchmark, not a timed test. Its run on this machine, limited to two workers to match a 2-core CI machine, printed `gmid: 30 ngspice runs in 48.8 s on 2 workers`, against a target of 5 minutes.
