# The second-stage load bias at VB = VCM

The second stage of the ring amplifier has two common-source branches per side. The P branch is MP2 against a weak NMOS load MN4, and the N branch is MN2 against a weak PMOS load MP3. Both loads have their gates at VB, which the MDAC ties to VCM (0.9 V). This note records why no sizing of that scheme meets the specification at all five corners on sky130A, as the sizing's checks and the transient attempts in doc/attempts show. The rows stay listed in signoff/pending.

The analysis was made on the sizes of b2 (doc/attempts), which were the sizing's starting point up to commit aa4f7a4. That circuit had no output-stage hold (MDP and MDN) and an nfet SAZ. The figures of single devices do not depend on the sizing, and where a figure belongs to the current sizes, the text says so.

## The PMOS load sees its own threshold

MP3 has VSG = VDD - VCM, which is 0.81 V at ss_cold and 0.99 V at ff_hot (supplies of 1.71 and 1.89 V). A pfet_01v8 of 0.84 um has |VTH| of 0.63 V at L = 0.15 um and 0.87 to 0.95 V at L = 0.3 um or longer (tt, VSG and VSD of 0.9 V). The load therefore sits near or below threshold, and its current moves with process, supply and temperature by a factor of 180 to 2500. The table below gives the current per um of a pfet_01v8 with its gate at 0.9 V and its drain at mid-rail, from one ngspice operating point a corner with the models that signoff sets for that corner. It was written by `.venv/bin/python doc/scripts/load_current.py` at commit d8004c1, and doc/scripts/load_current.md holds it with the thresholds and the NMOS load.

| W/L (um) | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot over ss_cold |
|---|---|---|---|---|---|---|
| 0.84/0.15 | 11.7 | 7.33 | 0.225 | 17.4 | 41.3 | 183 |
| 0.42/0.15 | 9.25 | 5 | 0.123 | 15.9 | 41.3 | 337 |
| 0.84/0.3 | 0.739 | 0.663 | 0.00604 | 0.678 | 7.04 | 1164 |
| 0.84/0.5 | 0.231 | 0.233 | 0.00166 | 0.158 | 2.97 | 1795 |
| 0.84/1.0 | 0.0667 | 0.0763 | 0.000432 | 0.0355 | 1.08 | 2491 |

(uA/um.) The bin with the smallest spread, 0.84/0.15, is the one the sizing uses. The NMOS load MN4 (0.84/0.5) has VGS = 0.9 V, well above its threshold, and moves only from 11.8 uA/um at ss_cold to 21.5 uA/um at ff_hot, a factor of 1.8.

## Two checks that cannot hold together

The load is the only pull-up of vcn once x1 falls, so it sets how fast the output NMOS turns on. In a transient of b2's N branch (MN2 of 1/0.5 um) and MCN alone, x1 was stepped from 0.7 V to 0 V with 1.1 pF on the output, which started from 0.9 V. The output took the times below to fall to 0.4 V after the step, and the last column gives the load's current at ff_hot with its drain at mid-rail. The amplify phase is 11.5 ns. The table comes from `.venv/bin/python doc/scripts/turn_on.py` at commit d8004c1, and doc/scripts/turn_on.md holds all five corners.

| MP3 W/L (um) | MCN W (um) | ss_cold (ns) | tt (ns) | ff_hot (ns) | Load current at ff_hot (uA) |
|---|---|---|---|---|---|
| 0.84/0.15 | 2 | 25.3 | 2.36 | 2.03 | 34.7 |
| 1.68/0.15 | 2 | 21.2 | 2.3 | 2 | 64.8 |
| 4.2/0.15 | 2 | 16.3 | 2.27 | 1.98 | 163 |

Even a 4.2 um load misses the amplify phase at ss_cold, and at ff_hot that load draws 163 uA per branch, with two N branches against the 240 uA row. Between those two ends there is no width that passes both the ss_cold turn-on and the ff_hot current. The current sizes (MN2 of 1.3/0.5 um and MCN of 0.8/0.5 um) do no better. The same transient takes 27.3 ns at ss_cold, and the sizing's table model gives 29.5 ns of turn-on at ss_cold against its 1.15 ns limit and 312.5 uA at ff_hot against 240 uA, which its turn_on and static_current checks report (reports/sizing.md at commit d8004c1).

## The deadzone does not track

The output stage is off where vcp > VDD - |VTHP| and vcn < VTHN, a window in x1 between the two branches' trip points. With VB fixed, the P branch's trip point follows VDD and the PMOS threshold, while the N branch's follows the NMOS threshold and the load current above. The window therefore moves widely with the corner. For b2 the table model gave 23.5 mV at tt and 38.6 mV at ff_hot, and an overlap of 3.4 mV at ss_cold (reports/sizing.md at commit f13ff32). The current sizes keep a window at ss_cold, but it still runs from 37.4 mV there to 151.7 mV at ff_hot (reports/sizing.md at commit d8004c1).

The b2 record gives an output rest current between 0.15 and 1.1 uA at every corner, from DC sweeps of the second and output stage whose script was not kept. The table model of commit f13ff32 puts 57.5 uA a side into b2's second stage at ff_hot (branches_ua in build/mdac15/sizing.json after `.venv/bin/python -m echo_deadband.cli size` in a checkout of that commit).

## What else fails at ss_cold

Two further limits are not caused by VB but meet at the same corner:

- The first-stage stack does not fit in 1.71 V. With 50 uA a side, VSG of MP1 and VGS of MN1 add up to more than the supply before the MPR drop and the tail, so the tail runs in triode. The table model gives a tail voltage of 24 mV against a 139 mV saturation voltage and 14.5 uA a side instead of 50, for b2 (reports/sizing.md at commit f13ff32) and for the current sizes (at commit d8004c1) alike. b2's transient in doc/attempts found 27 uA in the whole first stage.
- A 10/20 um transmission gate at VCM is 14 kohm at ss_cold and 679 ohm at tt in ngspice, with 10 mV across it. The table model gives 1.82 kohm and 267 ohm, mostly because the gm/ID tables are swept with source and body joined and so leave out the body effect (with the bodies on the sources, ngspice gives 998 ohm and 252 ohm). The sizing draws the input and ckx gates at its 20/40 um limit, and ngspice puts those at 10.3 kohm at ss_cold. These figures are from `.venv/bin/python doc/scripts/switch_resistance.py` at commit d8004c1 (doc/scripts/switch_resistance.md). The sampling time constant at ss_cold cannot be met with plain gates of any practical size, so the input and ckx switches need bootstrapping.

## Stability at rest

In the schematic transients recorded in doc/attempts, b2, a1 and a4cm1 rang by 86 to 397 mV in ck2 at tt, ss_hot and ff_cold. The exploration script that ran them was not kept. For b2 the table model gave a phase margin at rest of 52.1 degrees at tt and 23.1 degrees at ss_hot, with the loop crossing at 100 and 121 MHz (reports/sizing.md at commit f13ff32, and unity_mhz in the build/mdac15/sizing.json of the run above). Raising A1, which the offset term asks for, moves the crossing further out, as finding 13 of the design review describes. The sizing at commit d8004c1 judges the loop on the approach instead, with the output stage forced to 1, 10 and 50 uA, and finds a negative margin at tt, ss_hot and ss_cold (reports/sizing.md).

## A change that would address the load bias

With MP3's gate taken from a pfet diode of its own size fed by 5 uA instead of VCM (a current-mirror load bias), the same N-branch transient of b2 takes 2.8 ns at ss_cold, 2.56 ns at tt and 2.73 ns at ff_hot with MCN of 2 um. The load then carries 4.35 to 6.94 uA over the five corners with its drain at mid-rail (doc/scripts/turn_on.md). This was measured on the N branch alone, not in the full stage, and it changes the ringamp's vb port. It does not fix the deadzone tracking or the stability at rest. The architecture (section Second-stage bias) lists the candidates for the load bias in the order they are tried, and the design file names the first of them (second_stage_bias = "vcm"), so the rows stay listed until a candidate meets them.
