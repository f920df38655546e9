# a4cm1: b2's second stage with a smaller CMFB sense capacitor

a1 showed a common-mode oscillation in ck2. This set keeps b2's second stage, takes a first stage near a1's, and cuts each CMFB capacitor to 1 by 1 um.

| Device | MN1 | MP1 | MPR | MT | MB | MP2 | MN4 | MN2 | MP3 | MCP | MCN | SAZ | CM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| W/L (um) | 8/0.15 | 8/0.15 | 1/0.5 | 5/0.5 | 1/0.5 | 1/0.15 | 0.84/0.5 | 1.5/0.5 | 0.84/0.15 | 8/0.5 | 2/0.5 | 2/0.15 | 1/1 |

| Corner | Residue error (mV) | Ringing (mV) | Current (uA) | Limit |
|---|---|---|---|---|
| tt | 126 | 163 | 146 | oscillation |
| ss_hot | 150 | 341 | 132 | oscillation |
| ss_cold | 564 | 6.2 | 120 | MCN turn-on |
| ff_cold | 92.8 | 220 | 232 | oscillation |
| ff_hot | 7.5 | 0.24 | 244 | deadzone error; the current is 4 uA over the row |

ff_hot came closest to the current row of any set.
