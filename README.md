# kadcell-pipeline

kadcell is a Python library of SKY130 layout primitives. Each primitive is a class that takes its sizes and writes two views from one description: a Magic Tcl script that draws the layout and a SPICE subcircuit that serves as the LVS schematic. The first block built from them will be the front-end stage of a 12-bit pipeline ADC, a 3-bit non-flip-around MDAC with an inter-stage gain of 3.9, calibrated in the digital domain from the histogram of a Gaussian-noise input.

The primitives drawn so far are the guard ring, the interdigitated input pair, the cascoded current mirror, the common-centroid MiM capacitor array, the bootstrapped switch and the bottom-plate switch. Each is clean in DRC and LVS inside sign-off at the size of the first hand sizing and at a small and a large size ([doc/primitives.rst](doc/primitives.rst)). The OTA of record has other device sizes and is not drawn from these cells. The matching of the input pair and of the capacitor array is judged on the drawn GDS by `python3 -m kadcell.pair_centroid` and `python3 -m kadcell.array_centroid`, and the guard rings by the KLayout deck `rules/guard_ring.lydrc`. The OTA core exists as a schematic written from the sizing record of `make size` ([doc/ota_sizing.rst](doc/ota_sizing.rst)), a search that starts from the hand sizing record ([doc/hand_sizing.rst](doc/hand_sizing.rst)). Its open-loop testbench `ota_ac` ([doc/ota.rst](doc/ota.rst)) and its closed-loop trial bench `ota_step`, which also runs `.noise` of the whole core ([doc/ota_step.rst](doc/ota_step.rst)), run on that schematic. The switched-capacitor CMFB exists as a schematic, with a testbench of its refresh ([doc/cmfb.rst](doc/cmfb.rst)). The OTA and CMFB layouts, the bias block and the stage itself are listed as open items in `signoff/pending`.

## Set-up

On a fresh machine two commands, run from the project root, do all of the set-up.

| Command | What it does |
|---|---|
| `make signoff` | installs the pinned packages, builds every layout and netlist from source, and runs `signoff run signoff/frontend.toml` |
| `make test` | installs the pinned packages and runs the tests with pytest |

`.ci/run` runs both and then prints the open items. Four more steps write committed design data and are not run in CI: `make tables` sweeps the kit's nfet_01v8 and pfet_01v8 into `design/device_table.csv` ([doc/device_tables.rst](doc/device_tables.rst)), `make hand` turns the specification and those tables into the hand sizing record `design/ota_start.json`, `make size` searches from that record and writes the sizing record `design/ota.json` from which ota_core is written, and `make ota-table` writes the OTA's device table and the testbenches' bias block from `design/ota.json`. `make ota-compare` runs both records through ota_step and ota_ac at three corners and writes the table that sets them side by side. `make size` spends about 4.3 hours in ngspice (57 minutes with six runs at once, its default), so CI never runs it, and its result is committed with the trial summary `design/ota_trials.csv` ([doc/ota_sizing.rst](doc/ota_sizing.rst)). The Python packages are pinned in `pyproject.toml` and go into a virtual environment under `build/venv`: klayout, pytest, Optuna 5.1.0 for the search, spicelib 1.6.4 to run its ngspice batches, and matplotlib 3.11.2 for its plot, each the newest version that PyPI serves. The Debian packages are pinned in `scripts/install-system`. The EDA tools and the process kit come with the machine image and are not installed by the project, so `scripts/install-system` fails when one of them is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, specification, faults, lock) |
| Magic 8.3 | draws the layouts in batch from the generated Tcl |
| KLayout 0.30 | runs the project's guard-ring rule deck, and its Python module (klayout on PyPI) reads the GDS for the matching checks |
| netgen, ngspice 45 | used by `signoff`; ngspice also by the testbench scripts and, through spicelib, by `make size` |
| sky130A under `$PDK_ROOT` | the process kit |

## Sign-off

`signoff run signoff/frontend.toml` judges every listed cell and every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS means that the stage is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run. The specification and the list of open items are locked: `signoff/frontend.limits.toml` is a copy of the locked limits, and the project's `signoff/pending` may only drop or narrow the locked rows.

The verdict at this stage is SIGNOFF OPEN. The cells pass drc, lvs and pex, the three planted layout faults (guard ring removed, input pair drawn AABB, two capacitor units swapped) are caught, and the rows of the specification stay open because the OTA, the stage and the calibration model are not built yet.

## Running a testbench

Testbenches run on the extracted netlist of a cell, so the views come first. `make views` writes the Tcl, the Magic cells, the GDS and the SPICE schematics, and `signoff extract signoff/frontend.toml CELL ...` writes the extracted netlist of each named cell to `build/extracted/CELL.spice` in a few seconds.

A bench that is a `[[bench]]` of `signoff/frontend.toml` runs through `signoff sim`, which supplies the models, the corner, the supply and the cells:

    signoff sim signoff/frontend.toml ota_ac --schematic --corner ss_cold

`--schematic` runs the bench on the netlist under `netlists/`, which is the only choice while a cell has no layout. The command prints every figure of the bench and judges the rows that read it, with the 40 mismatch samples of a row that asks for them, and keeps each run's deck and log under `build/signoff/frontend.sim.BENCH/`. It is not a sign-off.

The other benches are scripts under `benches/` (and `kadcell/ota_step_run.py`) that read `build/extracted/CELL.spice`, or the schematic where a cell has no layout yet, and print a table. They exit with 0 when every figure passes, 1 when a figure fails and 2 when the bench cannot run.

| Command | Bench |
|---|---|
| `make stress` | device voltages of the switch cells at ff_hot (`benches/switch_stress.py`) |
| `make sizing` | on-resistances and acquisition of the bottom-plate switch at ss_cold (`benches/switch_sizing.py`) |
| `build/venv/bin/python benches/mirror_dc.py cascode_mirror_n cascode_mirror_p` | output currents and saturation margins of the mirrors at three corners |
| `build/venv/bin/python -m kadcell.mim_caps mim_array` | group, coupling and ground capacitances of the MiM array |
| `make compensation` | ota_step and ota_ac on the OTA schematic at three corners with and without the booster compensation capacitors (`python3 -m kadcell.ota_step_run`) |
| `build/venv/bin/python benches/cmfb_refresh.py` | common-mode refresh and control-node charge of the cmfb cell at three corners |

## Adding a primitive

A primitive is a dataclass in `kadcell/` with a `name` field and two methods. `layout()` returns a `kadcell.layout.Layout` of rectangles and port labels in nm on the 5 nm grid, painted on Magic's layer names, and `schematic()` returns a `kadcell.spice.Subckt` with the same ports, which serves as the LVS schematic. Sizes that cannot be drawn are refused in `__post_init__` with a `ValueError` that names the cell and the size.

Each size that the project signs off is an entry of `CELLS` in `kadcell/catalog.py` and a name in the `[library]` cells of `signoff/frontend.toml`, and `tests/test_catalog.py` fails when the two lists differ. A primitive is signed off at the size that the stage's sizing record asked for when the primitive was drawn, and at one small and one large size. `make views` then builds it, and `signoff run signoff/frontend.toml` judges its DRC, LVS and extraction. Its tests go in `tests/`, with the sizes just inside and just past each limit that `__post_init__` enforces.

## Layout of the repository

| Path | Content |
|---|---|
| `kadcell/` | the primitives, the list of built cells (`catalog.py`) and the view builder (`build.py`) |
| `netlists/` | the generated SPICE schematics, rewritten by `make views` |
| `rules/guard_ring.lydrc` | the project's KLayout rule deck for guard rings around the input pair |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests, with planted faults under `tests/faults/` |
| `doc/` | reference pages: the primitives, the design review, the rules for parts not built yet, the OTA, the CMFB, the hand sizing, and the mirror and switch testbenches |
| `design/` | design data with the scripts that write it: the group maps of the capacitor arrays and their measured capacitances, and the OTA's hand and final sizing records |
| `benches/` | ngspice decks run on extracted netlists, or on the schematic where a cell has no layout yet |
| `build/` | generated Tcl, Magic cells, GDS and logs (not committed) |
