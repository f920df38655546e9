# Schematic study of the second round

These runs chose the first cut of each bias candidate. They were made on a copy of commit 6627df7, whose cells already had the output-stage hold (MDP, MDN) and the transmission-gate SAZ, with the sizes chosen run by run. Each run wrote flat netlists straight from the cell lists, not through xschem, and ran `signoff sim signoff/mdac15.toml settle --schematic --samples 0` at the five corners (and settle_az_short at tt, ss_cold and ff_hot where noted). The script that wrote those netlists was not kept. Two things differ from the stage as it is built now, so the figures are a record of the study and not of the signed-off stage.

- Multi-finger devices were written with nf > 1, which ngspice simulates weaker than the same fingers drawn apart under the kit's ngbehavior=hsa (a 10/0.15 nfet with nf = 10 carries 329 uA against 490 uA with nf = 1 at VGS = VDS = 0.9 V, doc/scripts/fingers.md from `doc/scripts/fingers.py` at commit 22e4bbe). The tool now writes one-finger devices in parallel.
- SAZ was closed during the whole of ck1, so while ckx held the summing node at VCM the first stage drove its output into VCM through SAZ and SX. In the study this current took the settle current at ff_hot to 770 uA. mdac15 now closes SAZ only after ckx has fallen.

A corner prints its figures only when the output common mode ends within 50 mV of VCM and moves by 5 mV or less in the last 2 ns of ck2. Otherwise the worst per-period residue error is given in brackets.

## vcm (every load 01v8, VB = VCM)

| Run | What changed | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| v01 | first stage 60/90 um in weak inversion, second stage of the issue's study | 12.9 mV, 0.54 mV, 352 uA | (CM ringing 42.3 mV) | (CM off) | (CM 60.5 mV off) | (CM 76.1 mV off) |
| V03 | second stage aligned to the trip point, tail 40/0.5 | (CM ringing 5.34 mV) | 135.8 mV, 121.9 mV, 260 uA | (CM off) | 30.6 mV, 1.12 mV, 407 uA | 41.7 mV, 11.5 mV, 615 uA |
| V05 | V11 with a 1/1 reference and 10/1 tail | 17.7 mV, 4.34 mV, 319 uA | 138.1 mV, 122.2 mV, 257 uA | (CM off) | 27.0 mV, 1.71 mV, 401 uA | 40.4 mV, 8.74 mV, 610 uA |
| V08 | smaller first stage | 8.41 mV, 3.76 mV, 242 uA | (CM ringing 6.64 mV) | (CM off) | 20.5 mV, 1.19 mV, 304 uA | 24.9 mV, 5.26 mV, 525 uA |
| V11 | MN1 60/0.15, MP1 90/0.15, MPR 20/0.15, MP2 8/0.15, MN4 0.84/1, MN2 0.42/0.5, MP3 0.84/0.15, MCP 3.2/0.5, MCN 0.8/0.5, SAZ 0.84/3.36 | 14.8 mV, 5.53 mV, 336 uA | 136.3 mV, 121.6 mV, 265 uA | (455 mV) | 32.8 mV, 1.14 mV, 441 uA | 42.7 mV, 11.9 mV, 802 uA |

Figures are residue error, ringing and static current.

## vcm_lvt (MP3 a pfet_01v8_lvt)

| Run | What changed | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| L01 | first lvt try, deadzone edges overlapping | (CM ringing 55.1 mV) | (25.7 mV) | (109 mV) | (53.8 mV) | (18.0 mV) |
| L06 | faster second stage, output 1.2/4.8 | (CM ringing 16.1 mV) | (16.7 mV) | (CM off) | 26.9 mV, 0.64 mV, 398 uA | 71.0 mV, 0.19 mV, 581 uA |
| L07 | L21 with a 0.84/1.68 SAZ | 10.6 mV, 0.48 mV, 318 uA | 138.6 mV, 121.4 mV, 259 uA | (CM off) | 7.70 mV, 0.25 mV, 397 uA | 97.8 mV, 3.55 mV, 580 uA |
| L19 | smaller first stage, 24/36 um | 21.8 mV, 1.69 mV, 241 uA | (CM ringing 9.51 mV) | (CM off) | 7.70 mV, 0.47 mV, 301 uA | 65.6 mV, 0.78 mV, 489 uA |
| L21 | MN1 60/0.15, MP1 90/0.15, MPR 20/0.15, MB 4/0.5, MT 40/0.5, MP2 8/0.15, MN4 0.84/1, MN2 0.84/1, MP3 lvt 0.84/0.5, MCP 3.2/0.5, MCN 0.8/0.5, SAZ 0.84/3.36 | 10.6 mV, 0.60 mV, 333 uA | 138.7 mV, 120.8 mV, 264 uA | (232 mV) | 8.04 mV, 0.38 mV, 434 uA | 98.8 mV, 3.59 mV, 770 uA |

L21 and V11 became the first cuts of the two candidates in echo_deadband/sizing.py. V11 stayed the first cut of vcm until the extraction study, after which vcm starts from the issue's smaller first stage (MN1 8/0.15, MP1 12/0.15, MP2 1.3/0.15, MN2 1.3/0.5). Both pass the common-mode gates at four corners and miss the residue row everywhere. The lvt load spreads less over the corners than the pfet_01v8 load (3.7 to 29 uA/um against 0.2 to 41 uA/um at VSG = VDD - 0.9 V), which lets vcm_lvt meet the ringing row at tt and ff_cold, but its N edge tracks the trip point worse, so its deadzone at ff_hot is wider (99 mV of residue against 43 mV).

## What limits each corner

The residue error at every corner is the deadzone window at x1, 77 to 176 mV wide, over a first-stage gain of only 9 to 18. At ss_hot the 121 mV of "ringing" is the full-scale step still slewing in the last 2 ns (32 to 43 mV/ns with MCN 0.8 and MCP 3.2); a larger output stage finishes the step but rings in common mode at tt. At ss_cold the output stage slews too slowly and, for vcm, the pfet_01v8 load never turns MCN on. The architecture's next candidate, replica, sets the window by design and is the one that addresses the residue.
