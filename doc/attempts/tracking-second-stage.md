# b2: a second stage that tracks over corners

This is the starting point of the sizing (echo_deadband/sizing.py, START). The second stage was chosen from DC sweeps of the second and output stage alone, so that the output rest current stays between 0.15 and 1.1 uA at all five corners. Its DC deadzone at x1, taken at 10 uA of output current, was 62, 60, 25, 58 and 86 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot.

| Device | MN1 | MP1 | MPR | MT | MB | MP2 | MN4 | MN2 | MP3 | MCP | MCN | SAZ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| W/L (um) | 8/0.3 | 12/0.15 | 4/0.15 | 10/0.5 | 1/0.5 | 1/0.15 | 0.84/0.5 | 1/0.5 | 0.84/0.15 | 8/0.5 | 2/0.5 | 2/0.15 |

| Corner | Rest current (uA) | Trip point minus xe (mV) | Residue error (mV) | Ringing (mV) | Current (uA) | Limit |
|---|---|---|---|---|---|---|
| tt | 0.17 | +87 | 35.2 | 86 | 326 | oscillation, and 97 uA through the output reset switch in ck1 |
| ss_hot | 0.15 | +83 | 96.0 | 180 | 207 | oscillation |
| ss_cold | 1.1 | +111 | 572 | 15 | 121 | MCN turn-on, tail in triode (27 uA instead of 100) |
| ff_cold | 0.26 | +104 | 35.5 | 89 | 377 | oscillation, reset-switch current |
| ff_hot | 0.36 | +155 | 3.4 | 0.8 | 553 | current: 206 uA into the reset switch in ck1, 175 uA in the first stage, 86 uA in MP3 |

At ff_hot the first stage draws 175 uA because the output common mode drifts up and the CMFB raises the tail current in ck2.
