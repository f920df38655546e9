# echo-deadband

echo-deadband sizes a fully differential ring amplifier for one 1.5-bit MDAC stage of a 10-bit, 40 MS/s column ADC on SKY130 at 1.8 V. From a short design file (designs/mdac15.toml) it derives the error, noise and timing budgets, sizes the three cells (ringamp, cmfb and mdac15), writes their xschem schematics and the SPICE netlists that xschem makes of them, and draws their layouts with Magic's sky130 device generators placed and wired in klayout.db. The stage is then signed off with `signoff`, which runs DRC, LVS and extraction and simulates the benches in ngspice on the extracted netlists.

The design itself is described in doc/ (the review table is doc/design_review.rst). Figures that are not met yet, and parts that are not built yet, stand in signoff/pending.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| Magic 8.3 | device generators, extraction, full DRC (inside signoff) |
| netgen | LVS (inside signoff) |
| KLayout and its Python module klayout.db | placement and wiring, DRC deck (inside signoff) |
| xschem | schematics and their netlists |
| sky130A under `$PDK_ROOT` | models, device generators, xschem symbols |
| `signoff` | the project's sign-off |
| Python 3.11 with numpy, scipy, jinja2, pytest and klayout | the tool itself |

`signoff` judges what the project built. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Set-up on a fresh machine

    make          # builds every view and layout of the default design and runs sign-off
    make test     # unit tests, the build, and signoff run on every configuration

The first `make` creates a virtual environment in .venv and installs the package and its test dependency from PyPI. Every package the tool imports is served there, so no substitute was needed. xschem is run with its own HOME under build/, so an empty HOME works.

Single steps: `make size`, `make views`, `make layout`, and `.venv/bin/echo-deadband --help`.

## Layout of the repository

| Path | Contents |
|---|---|
| designs/ | design files |
| echo_deadband/ | the package: budget, sizing, cells, views, layout |
| views/ | committed schematics, symbols and netlists, each generated (its first line names the command); `signoff` holds them equal to a rebuild |
| signoff/ | sign-off configurations, the locked limits copied unchanged, and the pending list |
| tests/ | unit tests, planted faults (tests/faults), cases and fixtures |
| doc/ | design notes and the review table |

## Last full sign-off run

Taken from `bash .ci/run` on a clean clone with an empty HOME. Wall time is the whole CI run, pip install included. Thread-minutes are the sum of the checks' seconds in each report.json.

| Configuration | Commit | Wall time | Thread-minutes | Verdict |
|---|---|---|---|---|
| mdac15 | fa4c6df | 56 s for the CI run | 0.43 | SIGNOFF OPEN |
| clockgen | fa4c6df | (same run) | 0.00 | SIGNOFF OPEN |
