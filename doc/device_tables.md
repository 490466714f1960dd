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

Each body bias lifts the source away from the grounded body by VSB, so that the body is reverse-biased: the NMOS source sits VSB above its body, and the PMOS source sits VSB below its n-well. The gate and drain move with the source, so VGS and VDS keep their swept values.

Each point stores ID, gm, gds, gmb, Cgg, Cgs, Cgd, VT, the thermal noise sid, the flicker noise sfl and the gate current, read from the PSP device's operating-point values (`ids`, `gm`, `gds`, `gmb`, `cgg`, `cgs`, `cgd`, `vth`, `sid`, `sfl`, `ige`). The PMOS values are stored as magnitudes, and its axes are the magnitudes of VGS, VDS and VSB. That makes 2 devices times 15 corners and temperatures, or 30 runs, spread over a process pool as large as the machine's cores, each in its own folder under `build/gmid/runs/` and on one thread. A run that fails or prints an error stops the build and names its folder. Nothing is retried.

Each table carries a manifest of the kit (a digest of its MOS model files and the PSP library), the version that `ngspice -v` prints and the sweep plan. A table whose manifest differs from the current one is swept again, and the look-up refuses it until then. `build/gmid/manifest.json` holds the current manifest in readable form.

## Look-up

`miyo_gauge.gmid.Table(device, corner, temperature)` gives any stored quantity, and VGS, as a function of gm/ID, L, VDS and VSB. Each VGS column is first mapped onto a gm/ID axis of 2 S/A to 31 S/A in 0.2 S/A steps, along its falling branch, by monotone cubic interpolation. The branch is taken from the highest VGS back to the nearest gm/ID peak, because leakage dominates the drain current near VGS = 0 in a reverse-biased column and can give it a spurious gm/ID above the true peak (62 S/A at VGS = 0 for sg13_lv_pmos at tt, -20 °C, VSB = 0.4 V). The look-up then interpolates linearly on that regular grid in gm/ID, log L, VDS and VSB. Quantities that move by decades (ID, gm, gds, gmb, Cgg, Cgs, sid, sfl and the gate current) are interpolated as logarithms. `density()` gives the drain current per metre of width.

A request outside a swept range raises an error that names the axis and the range, and a gm/ID that the device does not reach at that L, VDS and VSB raises an error too. Nothing is extrapolated. Note that the gm/ID axis is ill-conditioned near each column's peak, in weak inversion, where the current moves by decades for a small change in gm/ID. Held against `direct_point()` at the same place, a look-up of sg13_lv_nmos at tt, 27 °C, 27.9 S/A, L = 0.2 µm, VDS = 0.9 V and VSB = 0.05 V read ID 7.3 % low, so size in moderate inversion where you can.

## Agreement with direct runs

`tests/test_gmid.py` holds six table points against direct runs of the same device. The direct run sweeps VGS in 1 mV steps to find the gm/ID of the point and then takes the operating point there. It holds the source at ground and sets the body explicitly, VSB below the NMOS source or VSB above the PMOS source, so it shares no bias convention with the sweep. The points at VSB = 0.1 V lie between two swept body biases and exercise the interpolation, and the points at VSB = 0.2 V are those where the first tables had the body effect with the wrong sign.

| device | corner | gm/ID, L, VDS | VSB | largest error over VGS, ID, gm, gds, gmb, Cgg, Cgs, VT, sid, sfl and the gate current |
|---|---|---|---|---|
| sg13_lv_nmos | tt, 27 °C | 15 S/A, 1 µm, 0.6 V | 0 V | 0.001 % |
| sg13_lv_pmos | tt, 27 °C | 15 S/A, 1 µm, 0.6 V | 0 V | under 0.001 % |
| sg13_lv_nmos | ss, -20 °C | 15 S/A, 1 µm, 0.6 V | 0.1 V | 0.36 % (gate current), 0.19 % (gmb), all others 0.08 % or less |
| sg13_lv_pmos | ss, -20 °C | 15 S/A, 1 µm, 0.6 V | 0.1 V | 0.38 % (gate current), 0.23 % (gmb), all others 0.07 % or less |
| sg13_lv_nmos | ss, -20 °C | 15 S/A, 1 µm, 0.6 V | 0.2 V | 0.002 % |
| sg13_lv_pmos | ff, 85 °C | 8 S/A, 2 µm, 0.4 V | 0.2 V | 0.001 % |

At the last two points the tables give VGS = 0.4285 V (NMOS) and 0.5176 V (PMOS), where the tables before this release gave 0.380 V and 0.441 V. The figures are those that `pytest -s -k direct_point tests/test_gmid.py` printed on this machine for the tables of this release. The test holds every quantity within 1 %.

## Body-effect sense

`check_body_effect()` confirms that VGS and VT, as magnitudes for sg13_lv_pmos, rise from each VSB column to the next at five points (gm/ID of 8, 15 and 20 S/A at L = 1 µm and VDS = 0.6 V, and 15 S/A at L = 0.5 µm and 2 µm with VDS = 0.3 V). `test_body_effect_sense_in_every_table` runs it on all 30 tables. A copy of the sweep deck with the sign of the body bias swapped is swept in the test as well, and the check must fail on its table. At sg13_lv_nmos, ss, -20 °C, gm/ID = 15 S/A, L = 1 µm and VDS = 0.6 V, VGS reads 0.406 V, 0.429 V and 0.449 V at VSB of 0, 0.2 and 0.4 V.

## Charts

`miyo-gauge gmid --plot` writes the charts below, at tt, 27 °C, VDS = 0.6 V and VSB = 0, into `doc/figures/`.

![sg13_lv_nmos at tt and 27 C](figures/gmid_sg13_lv_nmos.png)

![sg13_lv_pmos at tt and 27 C](figures/gmid_sg13_lv_pmos.png)

## Build time

`make bench-tables JOBS=2` sweeps the whole set again into `build/gmid-bench/` and prints the number of runs and the time. It is a benchmark, not a timed test. Its run on this machine, limited to two workers to match a 2-core CI machine, printed `gmid: 30 ngspice runs in 75.3 s on 2 workers`, against a target of 5 minutes.
