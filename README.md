# echo-deadband

echo-deadband sizes a fully differential ring amplifier for one 1.5-bit MDAC stage of a 10-bit, 40 MS/s column ADC on SKY130 at 1.8 V. From a short design file (designs/mdac15.toml) it derives the error, noise and timing budgets, sizes the three cells (ringamp, cmfb and mdac15), writes their xschem schematics and the SPICE netlists that xschem makes of them, and draws their layouts with Magic's sky130 device generators placed and wired in klayout.db. The stage is then signed off with `signoff`, which runs DRC, LVS and extraction and simulates the benches in ngspice on the extracted netlists.

The design itself is described in doc/ (the review table is doc/design_review.rst). Figures that are not met yet, and parts that are not built yet, stand in signoff/pending. The stage does not meet its specification yet. After extraction settle prints its figures at tt, ff_cold and ff_hot (sign-off run in CI of commit 0fbd1d2), with 44 to 92 mV of residue error against the 1.95 mV row and 486 to 598 uA against the 240 uA row, and it withholds them at ss_hot, where the loop still rings on its approach, and at ss_cold, where the output common mode ends far off VCM (signoff/pending gives the figures of the last sign-off run). The stage also fails at every crossing of the supply, temperature and passive ranges in signoff/pending, and at tt with a 1.71 V supply the loop still rings when ck2 ends. The residue error is the deadzone window at the first-stage output, which does not track the corners.

## Second-stage bias

The weak loads of the second stage take their gate bias from the design file's `second_stage_bias`. Two of the architecture's three candidates are built.

| Candidate | Loads | Status |
|---|---|---|
| vcm | VB = VCM, every load a 01v8 device, the circuit as written | built and recorded, not signed off |
| vcm_lvt | VB = VCM, MP3 a pfet_01v8_lvt, one device flavour changed from the circuit as written | signed off |
| replica | load gates from a scaled replica of each branch | not built |

The vcm_lvt candidate is signed off, and with it the circuit differs from the one the architecture writes down in one device flavour: MP3, the weak PMOS load of each N branch, is a pfet_01v8_lvt instead of a pfet_01v8. The reason is measured. No sizing of the vcm candidate printed settle figures at any corner after extraction, in any sign-off run of the project so far. At -40 C and ss its pfet_01v8 load, at VSG = 0.81 V, carries too little current to turn the output NMOS on within ck2 (doc/attempts/approach-study.md), and where it settles on its schematic (ff_cold and ff_hot) it leaves 23.9 and 71.2 mV of residue error (the as_built rows of the same record, at commit cd86be1). The vcm_lvt sizing of doc/attempts/candidate-lvt-hold.md prints settle figures after extraction at tt, ff_cold and ff_hot. Neither candidate meets the residue row at any corner.

That sizing makes two more changes to the stage, both plain in the design file. The first stage's tail is 33 times MB (`first_stage_ua = 330`) instead of 10 times, so x1 slews faster into its wiring, at the cost of a supply current near twice the row. cmfb has a MIM capacitor of 864 fF from vfb to VSS (`vfb_ff`, device CV), which divides the CMFB's sense so that the output common-mode step of a full-scale slew moves the tail less. The earlier records of both candidates, with the sizes of that time, are doc/attempts/candidate-vcm.md and candidate-vcm_lvt.md (`python doc/scripts/candidates.py` at commit 9b69fec). The replica candidate, which sets the deadzone window by design, is the next step.

## The design file

A design file is a whole design point. Besides the stage, its capacitors, the amplifier's bias and the budget's shares, it holds its own specification (`[spec]`: residue error, ringing, DC gain, current and noise) and the budget figures from hand calculations (`[hand]`, each a value and a tolerance). The budget's systematic and random shares must fit within the residue row, the amplifier gets what the noise row leaves after the sampled kT/C, the sizing's current check and the search's score use the same rows, and `echo-deadband predict` first holds the budget to the hand values. designs/mdac15.toml names the locked limits in `[spec] locked`, and it fails to load if one of its rows differs from the locked row. Reports go to a folder per design, reports/NAME/ and build/reports/NAME/.

A second design point, tests/cases/fast_stage.toml (8 bits at 60 MS/s with 180 fF capacitors and 360 fF of load), is sized in the tests and its budget is held to hand values there. In a clone of commit 6f69a27, `make build DESIGN=tests/cases/fast_stage.toml` and `echo-deadband --design tests/cases/fast_stage.toml predict --pending FILE` with an empty list ran end to end in 1 min 9 s, and predict stopped, as it should, on its two unlisted misses (the output stage's rest current, 0.0082 nA predicted against 0.0167 nA on the schematic).

## Sizes and the search

The amplifier's sizes are the design file's `[sizes]` table. They come from two scratch searches, one on the schematic with the extracted wiring added as capacitors and one on the extracted netlist with device widths scaled, whose method, sizes and figures are recorded in doc/attempts/candidate-lvt-hold.md; the scripts ran outside the repository and are not kept. The sets of `echo-deadband search` recorded in doc/attempts/search-mdac15-1.md to -3 (at commit d00f3e8) belong to the vcm candidate that was signed off before it. The design file's `[search]` table spans roughly half to twice each signed-off width, so the command searches around the signed-off sizing.

The search settles each candidate on its schematic at the five corners. It ranks candidates first by the number of corners whose settle run withholds its figures, fewest first, and then by the worst normalised margin of residue error, ringing and current. The count comes first because every candidate so far leaves hundreds of mV of per-period residue at ss_cold, which would otherwise decide the order alone. Every search netlist carries 35 fF from each first-stage output to vss (`x1_wiring_ff` in the design file's budget), the wiring that extraction finds there. The second-stage outputs carry 8 to 10 fF after extraction, but a search with 9 fF on each ranked first a set that settled worse after extraction, so `vc_wiring_ff` is zero in the design point and the search on the schematic does not foresee that part of the extracted behaviour.

The recorded search ran 40 candidates at 5 corners, 200 ngspice runs, in 5 min 6 s of wall time on 8 jobs and 38.6 CPU minutes (`time echo-deadband search --jobs 8 --commit` at d00f3e8, with nothing else running).

Two more searches were run at commit cd86be1 from the design files in designs/searches/, 60 candidates each: the vcm candidate with the output stage's ranges doubled (MCP up to 12 um, MCN up to 3.2 um), and the vcm_lvt candidate from its own first cut. Neither found a set that withholds its settle figures at fewer than three corners, and each ranks its candidate 0 first (doc/attempts/search-mdac15-vcm-wide-1.md to -3 and search-mdac15-vcm_lvt-1.md to -3). doc/attempts/approach-study.md traces why on the schematic: at tt the full-scale step is still slewing late in ck2, at ss_cold the pfet_01v8 load MP3 never turns the output NMOS on within ck2, and where the stage settles its deadzone leaves 24 to 70 mV. A wider output stage fixes the slew at tt but rings in common mode (design review, row E6).

## Tools

| Tool | Used for | Where it comes from |
|---|---|---|
| ngspice 45 | every simulation, one thread a run | on PATH in this workplace's machine image (/usr/local/bin); elsewhere built from the ngspice sources, because Debian 13 packages ngspice 44 |
| Magic 8.3 | device generators, extraction, full DRC (inside signoff) | on PATH in the machine image; elsewhere built from the upstream sources, because Debian 13 has no magic package |
| netgen 1.5 | LVS (inside signoff) | on PATH in the machine image; Debian's netgen-lvs package is an older 1.5 |
| KLayout 0.30 and its Python module klayout.db | placement and wiring, DRC deck (inside signoff) | the program is installed as a Debian package in the machine image; the module comes from PyPI with the tool |
| xschem 3.4 | schematics and their netlists | on PATH in the machine image; Debian's xschem package is 3.4.4 |
| sky130A | models, device generators, xschem symbols | the open_pdks build of sky130A under /opt/pdk in the machine image |
| `signoff` | the project's sign-off | installed with the machine image under /opt/signoff, on PATH |
| Python 3.11 with numpy, scipy, jinja2, pytest and klayout | the tool itself | PyPI, into .venv |

PDK_ROOT must name the folder that holds sky130A (`export PDK_ROOT=/opt/pdk` on this machine). The tool and its tests stop with a message when it is unset. Only .ci/run falls back to /opt/pdk.

`signoff` judges what the project built. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Set-up on a fresh machine

    export PDK_ROOT=/opt/pdk
    make          # builds every view and layout of the default design and runs sign-off
    make test     # unit tests, the build, and signoff run on every configuration

The first `make` creates a virtual environment in .venv and installs the package and its test dependency from PyPI. Every package the tool imports is served there, so no substitute was needed. xschem is run with its own HOME under build/, so an empty HOME works.

`make` takes a few minutes for the build and then about 12 minutes for sign-off on an 8-core machine (the spec and fault checks of the last run below took 427 s and 294 s), because sign-off simulates every bench at five corners and in 40 mismatch samples and plants each fault in a copy of the project. It prints a line before sign-off starts, and sign-off's logs grow under build/signoff/mdac15/ while it runs. Its results are in build/signoff/mdac15/spec/table.md (every row with its figure at each corner) and build/signoff/mdac15/report.json (the verdict, every check and its items). The cost of the last full run is at the end of this page.

Single steps: `make size`, `make views`, `make layout`, `make benches`, `echo-deadband search` (a Latin hypercube over the design file's [search] knobs, each candidate settled on its schematic at the five corners, about 5 minutes on 8 jobs for 40 candidates; `--commit` writes the three best as records in doc/attempts), `make predict` (after a build; it writes build/reports/mdac15/predictions.md, and `echo-deadband predict --commit` copies it to reports/mdac15/), and `.venv/bin/echo-deadband --help`. The command can be run from any folder; its default paths are taken from the repository root.

## Layout of the repository

| Path | Contents |
|---|---|
| designs/ | design files, with the search's knobs and, where chosen, the amplifier's sizes |
| echo_deadband/ | the package: budget, sizing, cells, views, benches, layout |
| data/gmid/ | gm/ID tables of the four device kinds at the five corners, from `echo-deadband gmid` |
| views/ | committed schematics, symbols and netlists, each generated (its first line names the command); `signoff` holds them equal to a rebuild (`echo-deadband views --commit` renews them) |
| reports/ | a folder per design with its sizing report, generated by `echo-deadband size --commit` and held equal to a rebuild, and the prediction report, generated by `echo-deadband predict --commit` at a committed state |
| benches/ | committed ngspice testbenches, generated from the design file in the same way (`echo-deadband benches --commit` renews them) |
| signoff/ | sign-off configurations, the locked limits copied unchanged, and the pending list |
| tests/ | unit tests, planted faults (tests/faults), cases and fixtures |
| doc/ | design notes, the review table, and the recorded sizing attempts (doc/attempts) |

## Known test misses

These tests fail on the current design and stay in as expected failures (pytest `xfail(strict=True)`), so CI does not fail on them but does fail if one starts to pass unnoticed.

| Test | Why it fails |
|---|---|
| tests/test_gain.py, the closed-loop cross-check of the gain in a long ck2 hold of mdac15 | in the hold the ring amplifier comes to rest anywhere in its deadzone, so the ratio of output step to summing-node step reads 30 dB at tt on the schematic against the bench's 66 dB with the vcm sizing, and a 0.1 V step gives a 62 mV output step instead of 100 mV with the vcm_lvt sizing; the same hold with an ideal amplifier in place of ringamp reads the expected gain |
| tests/test_noise.py, the sampled term against kT/C | with the signed-off sizes the output devices rest at 9.6 fA (MCP) and 9.1 pA (MCN) in the ck2 hold at tt on the schematic (`signoff sim signoff/mdac15.toml noise --schematic --corner tt` at commit 8f1484a), under the bench's 0.1 nA floor, so the bench prints no noise figure (the cases of the bench's gates now hold the other bounds outside the reads and pass) |
| tests/test_gain.py, the gain at gmin 1e-15 S against 1e-12 S | with the signed-off sizes the gain reads 64.0 dB at 1e-15 S and 61.0 dB at 1e-12 S on the schematic at tt (`pytest --runxfail` at commit 8f1484a), 3.1 dB apart against the 1 dB the architecture allows, so part of the gain is set by gmin at the output stage's rest point |
| tests/test_sizing.py, the table model's switch resistance against ngspice | the gm/ID tables are swept with source and body joined, so a switch at VCM reads several times too low (1.82 against 14 kohm for a 10/20 um gate at ss_cold), and the sampling_tau and saz_settling checks are optimistic |

## Last full sign-off run

Taken from `time bash .ci/run` on a clean clone of commit 0fbd1d2 with ../shared beside it and an empty HOME, on a machine with 8 cores. Wall time is the whole CI run, pip install and unit tests included. The check seconds are the sum of the checks' `seconds` in report.json (wall time of each check). The CPU minutes are the user time of the whole CI run, the thread-minute figure that the CI budget of the architecture counts; report.json gives no per-run CPU time. signoff/pending gives that run's figures for every row still unmet.

| Configuration | Commit | Wall time of CI | Check seconds (report.json) | CPU minutes (whole CI run) | Verdict |
|---|---|---|---|---|---|
| mdac15 | 0fbd1d2 | 34 min 44 s | 1672 (spec 1144, faults 501, drc 17, lvs 5, pex 5) | 174.4 | SIGNOFF OPEN |
| clockgen | 0fbd1d2 | (same run) | 0 | (same run) | SIGNOFF OPEN |

Spread over 2 cores the same CPU time would come to about 87 minutes, over the 60 minutes of the specification and the architecture's 90 thread-minutes; this is an estimate, since CI was not run on a 2-core machine. The CPU time has grown from 70.5 minutes at commit 0dc3b9c and 143.5 minutes at 4cb0de5, the last CI run of the vcm sizing. One extracted settle run at ss_cold took 54 s at commit dcbeba8 and 89 s at 4cb0de5 on this machine, and the growth was not traced further run by run. One settle run on the extracted stage at ss_cold took 87 s of wall time and 86 s of CPU on one thread at commit 8f1484a, the deck of the sign-off run rerun alone with signoff's start-up file, against the 40 s the architecture budgets. doc/attempts/step-study.md shows that a longer transient step would cut it but moves the residue by more than the bench's tolerance.
