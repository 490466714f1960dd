# miyo-gauge

miyo-gauge sizes current-input front ends on IHP SG13G2. It turns a block's specification into device sizes and draws from them an xschem schematic and symbol, ngspice testbenches, a layout made with klayout.db, and the hand-over views (LEF, a Verilog-A model and a datasheet). Two blocks of a single-channel recording chip prove it. The first is `preamp`, a voltage-clamp transimpedance preamplifier built around the OTA cell `preamp_ota`. The second is `tempsense`, a ΔVBE temperature sensor.

Sizing and drawing meet in one file, the design point. It holds every device size, bias current and capacitor value of a block, together with the figures predicted for them and the run that predicted them. Everything that is drawn is drawn from the committed design point, so what you commit is what gets simulated and signed off.

The OTA `preamp_ota` is a telescopic cascode with a PMOS common-source second stage. The cell `preamp` places it with the feedback capacitor C_F, a DC servo and the servo's bias. The preamplifier sizer (`miyo-gauge size`) writes the design point of both cells from the specification. How the sizer works, its agreement with ngspice and the frontier of noise against offset are in the sizer's guide in `doc/`, and the preamplifier cell, its servo and its figures over the corners are in the preamplifier's guide there.

## Getting started

Set `PDK_ROOT` to the folder that holds the process kits, and run these two commands from the repository's root:

```
make
make check
```

`make` makes the Python virtual environment `.venv` from `requirements.txt`, installs the package into it, and runs the main job on the embedded default. It first sweeps the device tables into `build/gmid/` where they are missing or stale (see the device tables guide in `doc/`). It then sizes both cells into `build/design/preamp.json`, and draws from the committed design point `design/preamp.json` into `build/`: the OTA's schematic, symbol, netlist, testbenches (otanoise, otaoffset and otagain) and layout, and the preamplifier's schematic, symbol, netlist and testbenches (op, loop, noise, pulse, psrr, offset and startup). `make design` copies the sizing over the committed design point when you accept it. The design point is first checked against the kit's smallest sizes and against the design choices in `specs/preamp.toml` (input device, least input length and the gate-area window of each input device). A value that fails stops the run with its key named. The other design choices (C_F, the servo's bias and devices, the margins, the saturation margins and the search grid) also live in `specs/preamp.toml`.

`make check` runs `make`, then pytest, `make layout-check` and `make pex`, then `signoff run signoff/preamp.toml`. CI runs `.ci/run` with an empty HOME. That script installs `make` and `patch` from Debian, stops if a tool or the kit is missing, calls exactly `make check`, and prints the open-items list.

The steps can also be run one at a time with the `miyo-gauge` command in `.venv` (`gmid`, `views`, `schematic` or `layout`). Two more commands are calculators of the noise and stability model (`miyo_gauge.noise`). `miyo-gauge reference` recomputes the reference design of Noise Optimization for High-Bandwidth Ion Channel Recordings, section 3.7, beside its measured 24 pA rms, as a comparison that gates nothing. `miyo-gauge pulse` adds up the errors of the pulse row (servo droop, OTA gain and wiring from `in` to `fb`) against their shares in `specs/preamp.toml` and against the specification's limit, which it reads from the locked `signoff/preamp.limits.toml`. The options `--design`, `--choices` and `--build` point it at another design point, another choices file or another output folder. `miyo-gauge size --limits FILE --choices FILE --out FILE` sizes a variant of the specification, with the options on either side of `size`.

### Other targets

| target | what it does |
|---|---|
| `make tables` | sweeps the gm/ID tables of both lv devices that are missing or stale into `build/gmid/` |
| `make bench-tables JOBS=2` | sweeps the whole table set again into `build/gmid-bench/` and prints the number of runs and the time |
| `make size` | sizes the OTA into `build/design/preamp.json` |
| `make design` | copies `build/design/preamp.json` over `design/preamp.json` |
| `make bench-size JOBS=2` | sizes once into `build/design-bench/` and prints the candidates, ngspice runs and time |
| `make views` | draws everything from the committed design point into `build/` |
| `make commit-views` | draws, then copies the drawn schematic, symbol and benches over their committed copies in `xschem/` and `benches/` |
| `make test` | runs pytest alone |
| `make layout-check` | checks the drawn GDS: the pair's common centroid and dummies, its closed guard ring and the shielded `in` route |
| `make variants` | sizes today's specification and the variant specifications of `tests/cases/` into `build/variants/`, and writes their outcomes to `build/variants/variants.json`. It is not part of `make check` |
| `make studies` | draws the committed design point into `build/studies/` and reruns the studies that the guides' figures name (the OTA's pbias sink against its diode, the schematic's psrr over the corners, the servo bias under the planted fault `servo_bias_x10`, and the sizer's start-up and recovery model against the startup bench at two values of G_p), printing each figure with its run. It is not part of `make check` |
| `make pex` | takes signoff's Magic extraction of the preamplifier and merges its parallel MOS fingers into `build/pex/preamp.spice`, the netlist that signoff simulates, and fails when the extracted wiring beside C_F, from `in` to `fb` and from `in` to `out`, adds up to more than the pulse budget's 0.75 fF |
| `make signoff BLOCK=preamp` | runs `signoff run signoff/preamp.toml` on what `build/` holds now, without drawing first |
| `make clean` | removes `build/` |

## Sign-off

The project is judged by `signoff`, a tool that the project needs but does not contain. It must be on the machine's PATH, and `signoff help` prints its manual. It builds nothing itself. `signoff/preamp.toml` tells it what to judge: the cell `preamp_ota` with its layout and netlist, the cell `preamp` with its layout, netlist and merged extraction, the benches of both cells, the committed design point and views, and the planted faults `tail_half`, `comp_cap_third`, `servo_bias_x10`, `shift_tail_gate` and `guard_ring_deleted`. The otagain bench feeds the project's own binding row `ota_gain` (the least open-loop gain at 10 Hz with `out` at vcm and vcm ± 0.27 V, at least 80.4 dB), and the otaoffset bench feeds the stretch row `ota_offset_sigma`, which prints the OTA's offset spread from 40 mismatch samples at tt and gates nothing. The regions bench (`miyo_gauge/regions.py`, a command that signoff runs at each corner) feeds the own binding row `sat_margin`, the least VDS − 2·ID/gm over the devices that the design point marks as saturated, at least 0 mV after extraction. From these it runs DRC, LVS, extraction, every row of the specification at every corner, the planted faults and the rebuilt check. The limits are the specification's and stay in the locked files `signoff/preamp.limits.toml`, `signoff/tempsense.limits.toml` and `signoff/corners.toml`, which the project does not edit.

The last line of a run is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure of the run is listed in `signoff/pending`, and the run exits 0. `SIGNOFF FAIL` (exit 1) means that something failed that the list does not hold, and `SIGNOFF ERROR` (exit 2) means a configuration that cannot be read. CI prints the open-items list on every run, and no release is cut while it holds a row. Start a whole run in the background, because it takes minutes. Its report and every tool's log are left in `build/signoff/preamp/`.

## Tools

Each version below is what the named command printed on this machine. The klayout module is the exception, and its version is the pin in `requirements.txt`.

| tool | seen here | how it is found | used for |
|---|---|---|---|
| ngspice | ngspice-45 (`ngspice -v`) | on PATH. Each run needs the kit's `.spiceinit` (from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice`) in its run folder and `PDK=ihp-sg13g2`, which the Makefile exports because the machine's default `PDK` names another kit | testbenches |
| xschem | XSCHEM V3.4.7 (`xschem -v`) | on PATH, with the kit's `xschemrc` from `$PDK_ROOT/ihp-sg13g2/libs.tech/xschem`. It needs the folder `$HOME/.xschem`, which `make views` and `.ci/run` create | netlists from schematics |
| KLayout | PyPI module `klayout` 0.30.12, installed into `.venv`. The `klayout` program on PATH prints KLayout 0.30.8 (`klayout -v`) | the module draws the layout, and the kit's SG13_dev PCells are found under `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout` | layout |
| OpenVAF | OpenVAF-reloaded, with "unknown" in place of a version number (`openvaf --version`) | on PATH as `openvaf` | the Verilog-A model of a later issue |
| klayout-pex | 0.6.12 is the newest that PyPI serves for Python 3.12, and none is served for Python 3.11 (`pip index versions klayout-pex`) | to be installed from PyPI into its own environment `.venv-kpex`, made with `python3.12` because klayout-pex needs Python 3.12 | extraction, from a later issue |
| Magic | 8.3.629 (`magic --version`) | on PATH, run by `signoff` | extraction and LVS |
| netgen | Netgen 1.5.321 (`netgen -batch quit`) | on PATH, run by `signoff` | LVS |
| IHP SG13G2 | the kit's folder `$PDK_ROOT/ihp-sg13g2` | `PDK_ROOT` must be set, and `.ci/run` stops without the kit | models, PCells, xschem set-up, rule decks |

klayout-pex is used from the extraction issue on (`gauge:build:kpex`), and the set-up that makes `.venv-kpex` comes with it. Where no `python3.12` is found, that set-up stops with that message. Today's Makefile does not make `.venv-kpex` yet. Note that on this machine `python3.12` is a pyenv shim, which answers "command not found" until pyenv selects its 3.12.1 (for example with `PYENV_VERSION=3.12.1`).

`python3` is 3.11.7 here, and the package needs 3.11 or later. Every Python package that the project needs is served by PyPI on this machine, and no substitute was needed. `pip index versions` lists the pinned numpy 2.4.6, scipy 1.17.1, sympy 1.14.0, jinja2 3.1.6, pytest 9.2.0, klayout 0.30.12, psutil 7.2.2 and matplotlib 3.11.2. The kit's PCell library imports psutil, and matplotlib draws the charts of the device tables.

## Repository layout

| folder | contents |
|---|---|
| `miyo_gauge/` | the package and its `miyo-gauge` command (design point loader, cell connectivity, writers and templates, layout generator) |
| `specs/` | each block's design choices, which are not limits |
| `design/` | the committed design points |
| `xschem/`, `benches/` | committed copies of the drawn schematic, symbol and testbench |
| `signoff/` | the sign-off configuration, the locked limits and corners, and the open-items list `pending` |
| `tests/` | pytest tests, with `cases/` (own inputs), `fixtures/` (inputs taken from elsewhere) and `faults/` (planted fault patches) |
| `doc/` | the design review table |
| `build/` | everything drawn or run (not committed) |
| `.ci/` | the CI script `run` |

## The design point

The design point is the single hand-off between sizing and drawing. The sizer will write its output to `build/design/<block>.json`, and you commit that file as `design/<block>.json` when you accept a new sizing. Every writer and the layout generator read the committed `design/` and never the build copy. A planted fault that changes one value of the committed design point therefore reaches the schematic, the layout and the extracted netlist together after `make views`, and no re-sizing can undo it.

Today's `design/preamp.json` has two cells, `preamp_ota` and `preamp`. Its first key, `origin`, says where the sizes came from. Its `figures` table holds each figure as the sizer predicted it and as ngspice simulated it, `runs` names both runs, and `budgets` and `frontier` hold the preamplifier's budgets and the explored trade of noise against offset.

## Committed views

The small views are committed so that you can read them without building: the schematic and symbol of each cell under `xschem/`, and every testbench under `benches/`. Each `[[rebuilt]]` entry of the sign-off configuration requires its committed view to equal the one just drawn, and the committed design point to equal the one just sized, so a stale file fails the run. After any change to a design point, a template or a writer, run `make commit-views` and commit the refreshed files with your change.

## Open items

`signoff/pending` holds a line for each specification row, check and fault that is not met yet, and for each part of the product that is not built yet. Rows under `preamp`, `tempsense` and `tile` are items of `signoff`. Each must cover a failure of the current run, because `signoff` fails a row under which nothing fails. Rows under `gauge` name parts of the project that are not built yet, and `signoff` does not read them. The list is locked. You can remove or narrow a row, but you can add only a row whose reason starts with `tool:`. Remove a row once its item is met, built or caught.

## What is built and what is planned

Built so far are the design point loader with its checks, the device tables (`make tables`), the noise and stability model, the OTA's sizer and its agreement check, the schematic, symbol and bench writers, the OTA's schematic, symbol, netlist and testbenches, the OTA's layout, the preamplifier's schematic, symbol, testbenches and layout with its DC servo and bias, the own layout check, the regions bench, the faults tail_half, comp_cap_third, servo_bias_x10, shift_tail_gate and guard_ring_deleted, and the sign-off configuration of both cells. The open-items list holds no row for either cell's DRC, LVS, extraction or binding rows, nor for the committed views, the design point or the five faults, so a run must pass them. The last sign-off run of this release ended SIGNOFF PASS for `preamp`.

Everything else is planned, and each part has its `gauge` row in `signoff/pending`:

| part | open item |
|---|---|
| the preamplifier layout's shielding and area | `gauge:build:preamp-layout` |
| extraction with klayout-pex | `gauge:build:kpex` |
| hand-over views (Verilog-A model, datasheet) | `gauge:build:veriloga`, `gauge:build:datasheet` |
| temperature sensor | `gauge:build:tempsense-sizer`, `gauge:build:tempsense-layout` |
| eight-channel tile | `gauge:build:tile` |
| planted faults | `gauge:fault:*` |
| the sensor's predictions held against ngspice, crossings and the yield run | `gauge:agreement:tempsense`, `gauge:study:crossings`, `gauge:study:yield` |
