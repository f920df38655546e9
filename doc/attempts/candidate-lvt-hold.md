# vcm_lvt with a fast first stage and a CMFB hold capacitor

This is the sizing that the design point signs off. It is the vcm_lvt candidate (MP3 a pfet_01v8_lvt, every load gate at VCM), with three changes from the sets recorded before it.

- The first stage carries about three times the current. The tail MT is 66/0.5 um against MB's 2/0.5 um (`first_stage_ua = 330` in the design file), and MPR is wider, so x1 slews faster into its wiring. The sizing's table model gives 155 uA a side at tt where the sets before had 47.5 uA.
- A MIM capacitor of 864 fF from vfb to VSS in cmfb (CV, `vfb_ff` in the design file) divides the CMFB's sense. Without it, on the schematic with the wiring stand-in described below, the common-mode step of the slew moved the tail gate by 55 to 65 mV at tt, which raised the first stage's trip point and stopped the leading side short of its target.
- The second-stage loads and inputs are stronger, and MCN is closer to MCP in drive. One operating point at tt (VGS = 1.8 V, VDS = 0.9 V) gives 92 uA/um for nfet_g5v0d10v5 and 30 uA/um for pfet_g5v0d10v5 at L = 0.5 um, so MCN carries 94 uA against MCP's 124 uA, where the sets before had 63 against 132 uA. The two sides then slew at closer rates and the output common mode moves less on a full-scale step.

| Device | W (um) | L (um) |
|---|---|---|
| MN1 | 26.8 | 0.15 |
| MP1 | 18.7 | 0.15 |
| MPR | 74.3 | 0.15 |
| MT | 66.0 | 0.5 |
| MP2 | 3.24 | 0.15 |
| MN4 | 0.58 | 0.5 |
| MN2 | 1.86 | 0.5 |
| MP3 (pfet_01v8_lvt) | 0.72 | 0.5 |
| MCP | 4.15 | 0.5 |
| MCN | 1.02 | 0.5 |
| CV | 864 fF | |

MB, MBR, MDP, MDN and the capacitors of mdac15 are those of the sets before it. The tool sizes SAZ from the first stage's trip points, and with this first stage it draws it at 2.56/0.15 um (NMOS) and 5.12/0.15 um (PMOS) where the sets before had 3.2 and 6.4 um; the other switches are unchanged.

## Settle figures

Both tables come from `signoff sim signoff/mdac15.toml settle --samples 0` at the five corners on a working copy of commit 4cb0de5 with this sizing and the CV capacitor, the same files that were then committed. A corner prints its spec figures only when the output common mode ends within 50 mV of VCM and moves by 5 mV or less in the last 2 ns of ck2. Otherwise the table gives the two common-mode figures and the worst per-period residue error, which the deck prints in every case.

After extraction:

| Corner | Output CM (mV) | CM peak to peak (mV) | Residue error (mV) | Ringing (mV) | Current (uA) | Worst period residue (mV) |
|---|---|---|---|---|---|---|
| tt | 22.1 | 3.88 | 47.7 | 8.03 | 486 | 47.7 |
| ss_hot | 21.6 | 16.5 | withheld | withheld | withheld | 196 |
| ss_cold | 191 | 60.5 | withheld | withheld | withheld | 450 |
| ff_cold | 19.9 | 1.56 | 44.2 | 3.05 | 530 | 44.2 |
| ff_hot | 42.0 | 0.022 | 92.0 | 0.032 | 598 | 92.0 |

On the schematic (`--schematic`):

| Corner | Output CM (mV) | CM peak to peak (mV) | Residue error (mV) | Ringing (mV) | Current (uA) | Worst period residue (mV) |
|---|---|---|---|---|---|---|
| tt | 11.7 | 0.024 | 39.8 | 0.049 | 366 | 39.8 |
| ss_hot | 8.2 | 29.4 | withheld | withheld | withheld | 40.6 |
| ss_cold | 123 | 125 | withheld | withheld | withheld | 265 |
| ff_cold | 25.7 | 0.0012 | 28.0 | 0.0023 | 423 | 28.0 |
| ff_hot | 34.4 | 0.13 | 124 | 0.26 | 467 | 124 |

The extracted stage prints its figures at tt, ff_cold and ff_hot. It is the first sizing of the project that does so at more than one corner after extraction. None of the figures comes near its row: the residue error is 23 to 47 times the 1.95 mV row, and the current is 2.0 to 2.5 times the 240 uA row. About 330 uA of the current is the first stage's tail, and the rest of the difference between schematic and extraction (120 uA at tt) is the clock coupling of design review row E3.

## How the sizes were found

The sizes come from two scratch searches. The scripts ran outside the repository and are not kept, so the sizes and figures are copied here.

1. On the schematic settle decks that `signoff sim --schematic` wrote at commit 4cb0de5, with 37 fF from each x1 and 9 fF from each of vcpp, vcpn, vcnp and vcnn to VSS added as a stand-in for the extracted wiring, MP3 was made a pfet_01v8_lvt, and 13 sizes were drawn log-uniformly within fixed ranges: the widths of MN1, MP1, MPR, MT, MP2, MN4, MN2, MP3, MCP and MCN, the lengths of MN4 and MP3, and the vfb capacitor, with MN2's length held at 0.5 um. 60 sets were screened at tt (seed 2), the best 6 were run at all five corners, and 40 sets around the best (its candidate 19), each size scaled by a factor between 0.78 and 1.28, were screened at tt and ss_hot (seed 3), and the best 6 of those at the other three corners. Its candidate 8 printed figures at tt, ss_hot, ff_cold and ff_hot on that stand-in, and none printed at ss_cold.
2. That set, with the lengths rounded to those of the gm/ID tables (MN4 and MP3 at 0.5 um), was built. After extraction it printed figures at ff_cold only: tt rang in common mode (22 mV peak to peak) and ff_hot ended 50.9 mV off VCM. The extracted netlist carried more wiring than the stand-in (44 fF on each x1 and 105 fF on each summing node).
3. On the extracted settle decks of that build, the widths of 11 device groups were scaled while the wiring capacitors were held. 36 sets with each group scaled by a factor between 0.74 and 1.35 were screened at tt (seed 11), and 24 sets around the best, scaled again by 0.86 to 1.16, were run at tt, ss_hot, ff_cold and ff_hot with the transient step at 35 ps to save time (seed 13). Candidate 2 of seed 13 printed at tt, ff_cold and ff_hot.
4. Those scaled widths are the sizes above. They were built again, and the new layout was extracted and run at 15 ps, which gave the first table.

Every draw used a fixed seed, one ngspice thread a run and one folder a run.

## What limits it

- **ss_hot** rings differentially (196 mV worst per-period residue after extraction) while its common mode stays within 22 mV of VCM. The output NMOS is at its weakest there (one operating point a corner gives 62 uA/um for nfet_g5v0d10v5 at ss_hot against 92 uA/um at tt). The approach at ss_hot was not traced further.
- **ss_cold** ends 191 mV off VCM and rings in common mode (60.5 mV peak to peak). Its cause was not traced for this sizing.
- **The residue error** is the deadzone. Where the stage settles it leaves 44 to 92 mV after extraction. reports/mdac15/predictions.md measures a deadzone of 18.3 mV at the input at tt, about 41 mV at the output through a noise gain of about 2.3, and the output devices rest at fA to pA (the noise bench's operating point), so nothing finishes the approach inside the window.
- **The current** follows from the first stage's speed. With the candidate 8 sizes and a tail of 20 or 30 um instead of 46 um, tt left its common-mode bound on the stand-in (19 and 7.4 mV peak to peak).

The next step is the replica candidate, which centres the window on the first stage's trip point at every corner, together with a floorplan that shortens x1 and the summing nodes so the first stage can be made smaller again.
