# a1: trip point at the balance point

The first stage was changed so that its self-bias point lies near the second stage's balance point (xe), which keeps the output stage out of the reset switch in ck1. The second stage is b2's.

| Device | MN1 | MP1 | MPR | MT | MB | MP2 | MN4 | MN2 | MP3 | MCP | MCN | SAZ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| W/L (um) | 16/0.5 | 8/0.15 | 1/0.5 | 5/0.5 | 1/0.5 | 1/0.15 | 0.84/0.5 | 1/0.5 | 0.84/0.15 | 16/0.5 | 4/0.5 | 2/0.15 |

The trip point sat within +11, -30, +66, +79 and +61 mV of xe at tt, ss_hot, ss_cold, ff_cold and ff_hot, with A1 of 26 to 49.

| Corner | Residue error (mV) | Ringing (mV) | Current (uA) | Limit |
|---|---|---|---|---|
| tt | 209 | 397 | 185 | rail-to-rail oscillation, the common mode oscillating too |
| ss_hot | 304 | 149 | 193 | oscillation |
| ss_cold | 401 | 2.6 | 140 | MCN turn-on |
| ff_cold | 229 | 202 | 294 | oscillation |
| ff_hot | 257 | 616 | 300 | oscillation |

A higher A1 moved the loop crossing further past the first-stage pole, as finding 13 of the review predicts.
