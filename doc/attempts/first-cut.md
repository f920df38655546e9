# c1: square-law first cut

| Device | MN1 | MP1 | MPR | MT | MB | MP2 | MN4 | MN2 | MP3 | MCP | MCN | SAZ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| W/L (um) | 8/0.3 | 12/0.15 | 4/0.15 | 10/0.5 | 1/0.5 | 1/0.15 | 0.5/0.5 | 0.7/0.15 | 1/0.15 | 10/0.5 | 4/0.5 | 2/0.15 |

| Corner | Residue error (mV) | Ringing (mV) | Current (uA) | Limit |
|---|---|---|---|---|
| tt | 60.0 | 81.5 | 213 | oscillation in ck2 |
| ss_cold | 500 | 37 | 65 | first stage at the rail, MCN too slow to turn on |
| ff_cold | 21.5 | 20.1 | 266 | deadzone and ringing |
| ss_hot | 59.2 | 167 | 179 | oscillation |
| ff_hot | 13.1 | 0.48 | 586 | deadzone error, and 233 uA through the output reset switch in ck1 |

The DC deadzone at x1 was 57 to 253 mV across corners with a rest current of 0.6 to 44 nA, so the ff corners stop wherever the loop enters the window.
