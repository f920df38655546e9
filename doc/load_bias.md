# The second-stage load bias at VB = VCM

The second stage of the ring amplifier has two common-source branches per side. The P branch is MP2 against a weak NMOS load MN4, and the N branch is MN2 against a weak PMOS load MP3. Both loads have their gates at VB, which the MDAC ties to VCM (0.9 V). This note records why no sizing of that scheme meets the specification at all five corners on sky130A, as the sizing's checks and the transient attempts in doc/attempts show. The rows stay listed in signoff/pending.

## The PMOS load sees its own threshold

MP3 has VSG = VDD - VCM, which is 0.81 V at ss_cold and 0.99 V at ff_hot. A pfet_01v8 has |VTH| of about 0.63 V at L = 0.15 um and 0.91 to 0.96 V at L = 0.3 um or longer (tt, from the gm/ID tables in data/gmid). The load therefore sits near or below threshold, and its current moves with process, supply and temperature by two to three orders of magnitude. The table below gives the current per um of a pfet_01v8 with its gate at 0.9 V and its drain at mid-rail. It was swept in ngspice with the kit's combined models, one width and length at a time.

| W/L (um) | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot over ss_cold |
|---|---|---|---|---|---|---|
| 0.84/0.15 | 11.7 | 7.12 | 0.209 | 18.3 | 42.4 | 203 |
| 0.42/0.15 | 9.25 | 4.92 | 0.119 | 16.2 | 41.9 | 352 |
| 0.84/0.3 | 0.739 | 0.657 | 0.0059 | 0.686 | 7.08 | 1192 |
| 0.84/1.0 | 0.067 | 0.077 | 0.00043 | 0.036 | 1.08 | 2507 |

(uA/um.) The bin with the smallest spread, 0.84/0.15, is the one the sizing uses. The NMOS load MN4 has VGS = 0.9 V, well above its threshold, and moves by only 2 to 3 times.

## Two checks that cannot hold together

The load is the only pull-up of vcn once x1 falls, so it sets how fast the output NMOS turns on. In a transient of the N branch and MCN alone at ss_cold (x1 stepped from 0.7 V to 0 V, 1.1 pF on the output, started from 0.9 V), the output took the times below to fall to 0.4 V after the step. The amplify phase is 11.5 ns.

| MP3 W/L (um) | MCN W (um) | ss_cold (ns) | tt (ns) | ff_hot (ns) |
|---|---|---|---|---|
| 0.84/0.15 | 2 | 23.7 | 3.2 | 2.4 |
| 1.68/0.15 | 2 | 20.2 | | |
| 4.2/0.15 | 2 | 15.7 | | |

Even a 4.2 um load misses the amplify phase at ss_cold, and at ff_hot that load would draw about 176 uA per branch, with two N branches against the 240 uA row. Between those two ends there is no width that passes both the ss_cold turn-on and the ff_hot current, which is what the sizing's turn_on and static_current checks report.

## The deadzone does not track

The output stage is off where vcp > VDD - |VTHP| and vcn < VTHN, a window in x1 between the two branches' trip points. With VB fixed, the P branch's trip point follows VDD and the PMOS threshold, while the N branch's follows the NMOS threshold and the load current above. The window therefore opens at the ff corners and closes into an overlap at ss_cold. The table model in reports/sizing.md gives the window and the output rest current at each corner. The best second stage found (b2 in doc/attempts) held the rest current between 0.15 and 1.1 uA at every corner, but only with 60 uA per side in the second stage at ff_hot.

## What else fails at ss_cold

Two further limits are not caused by VB but meet at the same corner:

- The first-stage stack does not fit in 1.71 V. With 50 uA a side, VSG of MP1 and VGS of MN1 add up to more than the supply before the MPR drop and the tail, so the tail runs in triode (24 mV against a 139 mV saturation voltage in the table model) and the stage carries 15 to 27 uA instead of 100.
- A 10/20 um transmission gate at mid-rail is 11.1 kohm at ss_cold (ngspice operating point, 10 mV across it), against 270 ohm at tt in the table model. The sampling time constant at ss_cold cannot be met with plain gates of any practical size, so the input and ckx switches need bootstrapping.

## Stability at rest

At tt, ss_hot and ff_cold every attempt with a rest current of 50 nA or more oscillated by 86 to 400 mV in ck2. The table model's phase margin at rest for b2 is 52 degrees at tt and 24 degrees at ss_hot, with the loop crossing near 100 MHz and the first-stage pole not far above it. Raising A1, which the offset term asks for, moves the crossing further out, as review finding 13 describes.

## A change that would address the load bias

With MP3's gate taken from a pfet diode fed by 5 uA instead of VCM (a current-mirror load bias), the same N-branch transient took 3.9 ns at ss_cold, 3.4 ns at tt and 3.2 ns at ff_hot with MCN of 2 um, and the branch current is 5 uA at every corner. This was measured on the output stage alone, not in the full stage, and it changes the ringamp's vb port. It does not fix the deadzone tracking or the stability at rest. The architecture keeps VB = VCM, so the rows stay listed until a change of the load bias is decided.
