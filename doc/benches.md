# Testbenches

Every bench of the stage is a plain ngspice deck that `echo-deadband benches` writes from the design file into build/benches. The committed copies under benches/ must equal a fresh build. signoff supplies the models, corner, temperature and mismatch seed, and simulates the decks on the extracted cells.

## Gain

The gain bench (benches/gain.sp) measures the open-loop DC gain of ringamp at the operating point it has in a settled ck2 at mid-scale. rst is low and rstb high, so the hold devices MDP and MDN are off as they are in ck2. Each output is fed back to its own input through a 1e15 H inductor, so at DC the amplifier finds its own differential balance, while at 0.1 mHz, where the gain is read, the loop is open and the AC input arrives through 1 F coupling capacitors. The gain is the ratio of the differential output to the differential input taken at the amplifier's own pins. The fed-back common mode is swapped for that of a replica ringamp held in its ck1 state (inputs on x1, vfb on vbn, outputs at vcm, and rst high, so that MDP and MDN hold its output stage off). In mdac15 the summing nodes keep the trip point that the auto-zero stored, and tying the inputs to the output common mode instead would bias the first stage somewhere it never sits. The sizing's table model puts that trip point 48 mV above vcm at tt and 315 mV above it at ff_hot (reports/sizing.md at commit d8004c1). vfb comes from an ideal high-gain loop that holds the output common mode at vcm and saturates smoothly at the rails. The outputs carry the ck2 load beside Cc: 720 fF of next stage, 186 fF for Cf in series with Cs and the summing-node wiring, and 100 fF of CMFB capacitors, as the deck states them. gmin is stated in the deck as 1e-12.

The output devices cannot be probed by name on the extracted netlist, so each one has a copy in the bench with the same gate, drain and source voltages, and the copy's current is printed. The copies are given a huge `mult`, which in the kit's models only divides the mismatch term, so in a mismatch sample they show the current of a nominal device at that sample's bias. signoff notes them as kit devices that are in no layout.

| Line | Meaning |
|---|---|
| gain_db | differential gain at 0.1 mHz, the figure of dc_gain and dc_gain_mc |
| output_cm_mv | output common mode against vcm |
| vfb_v | tail gate that the common-mode loop settled on |
| mcp_p_na, mcn_p_na, mcp_n_na, mcn_n_na | drain current of each output device |
| phase_deg | phase of the gain away from inverting |

gain_db is printed only when the output common mode is within 1 mV of vcm, which fails only once vfb is pinned at a rail, and the phase is within 5 degrees of inverting, which tells us that 0.1 mHz is still on the plateau below the output pole.

### Checks

tests/test_gain.py checks the bench at tt on the schematic. Rerunning it with gmin = 1e-15 must move the gain by less than 1 dB. The second method holds mdac15 in ck2 for 1 us and steps the references by 0.1 V halfway. Once the output and the summing node are each flat to 5 % of their steps, the ratio of the output step to the summing-node step must agree with gain_db within 1 dB. With an ideal amplifier of gain 3000 in place of ringamp the same hold must read 20 log10(3000) within 0.1 dB.

The figures below are from `.venv/bin/python doc/scripts/gain_bench.py` at commit d8004c1. The script builds the schematic as the test does and runs the test's own decks, and it writes doc/scripts/gain_bench.md.

| Run | Result |
|---|---|
| Bench, gmin 1e-12 | gain_db 69.39 dB, every output device at 0.289 nA |
| Bench, gmin 1e-15 | gain_db 69.44 dB |
| ck2 hold, ideal amplifier | 69.54 dB |
| ck2 hold, ringamp | output steps by 94.8 mV and summing node by 2.26 mV, summing node 201 uV peak to peak in the last 100 ns |

The gain moves by only 0.044 dB with gmin, even though the output devices rest at 0.29 nA. With ringamp the output is flat (0.46 mV peak to peak after the step), but the summing node still moves by 9 % of its step at the end of the hold. The test therefore takes no ratio and stays an expected failure. Note that the ratio of the two steps would be 32.5 dB, far from gain_db. One run of the bench on the schematic took 7.8 s of wall time on one thread of a machine shared with other work.

### Results on the extracted stage

The corner figures and the 40 samples at tt are from `signoff run signoff/mdac15.toml` as CI ran it (.ci/run) on commit f4216c6. The ff_hot samples come from `signoff sim signoff/mdac15.toml gain --corner ff_hot` on the working tree that was then committed as 901d33c, whose cells, benches and sign-off configuration equal those of f4216c6. That stage had b2's amplifier sizes (doc/attempts), an nfet SAZ and no output-stage hold, so the table is a record of it. It has not been measured again on the current stage.

| Corner | gain_db | Output devices (nA) |
|---|---|---|
| tt | 74.2 | 160 |
| ss_hot | 77.7 | 156 to 160 |
| ss_cold | 79.7 | 966 to 995 |
| ff_cold | 70.6 | 171 to 177 |
| ff_hot | 67.0 | 277 to 284 |

The 40 mismatch samples at tt give 73.8 to 74.9 dB, so both gain rows are met. The margin is smallest at ff_hot, where 5 of 40 samples fall below 66 dB, although the row's samples are taken at tt only.

## Noise

The noise bench (benches/noise.sp) holds two copies of mdac15 in one deck, each frozen in one phase with its clocks as DC levels. `Xck1` is the stage just before SAZ opens and `Xck2` is the stage settled in amplify. The deck runs `.noise` on each and writes the spectra, with every device's own share, into the run folder. After each run signoff starts `python3 -m echo_deadband.noise_post`, which reads them and prints the figures.

### ck1 hold

ck1 and ckaz are high, ckx, ck2 and the decision lines are low, and the bottom plates sit at a mid-scale input through the input switches. rst follows ck1 inside mdac15, so MDP and MDN hold the output stage off. What the next phases keep is the charge on each summing node when SAZ opens, not its voltage. The node sits near 1/gm1, so noise on the bottom plates moves its voltage while the charge stays put, and reading v(sump, sumn) would report far too much. The deck therefore reads, through a behavioural source on each side,

    q = ((Cs + Cf)(Vx - Vb) + Cp Vx) / (Cs + Cf)

which is the held charge already referred to the input. Cs and Cf each have their own bottom plate, and Cp is the summing-node parasitic of the design file (25 fF). The noise output is q(p) - q(n).

### ck2 hold

ck2 and dz are high and the other phases low, with the next stage's 720 fF on each output. Without help this hold has no DC operating point, since the summing nodes float and vfb only sees leakage. So every capacitor of the hold (Cs, Cf, Cc and the load) gets a noiseless resistor of 10 us over its capacitance, which keeps the capacitive ratio of the network at every frequency. Each resistor returns through a source at the voltage its capacitor holds in the settled state, so it carries no current there. Cs and Cf hold the ck1 trip point less vcm, taken from `Xck1`, and Cc and the load hold vcm. The CMFB capacitors get no resistor because vfb is driven by an ideal common-mode loop (gain 1e4, low-passed at 160 Hz and clamped to the supplies). The summing nodes then rest at the trip point and the outputs at vcm, as in a settled ck2.

The noise output is the differential output, referred to the input through the closed-loop gain (Cs + Cf)/Cf, which is 2.

### Integration and the auto-zero

Both sweeps run from 1 Hz to 100 GHz at 20 points a decade, well beyond every pole of the loop, and the density is taken as a power law between points. No figure is printed if the top decade holds more than 2 % of the noise power.

The first stage's own noise (MN1, MP1, MPR and MT, found by their tail and xr nets) shows up in both holds. The auto-zero subtracts what was held in ck1 from what is added by the end of ck2, dt = 12.8 ns later, which weights that noise by 4 sin^2(pi f dt). Adding the two holds in power would count the first stage's flicker twice instead of cancelling it. We weight the mean of the two holds' first-stage spectra and book half of the result to each term. At low frequency this gives the cancellation, and where the weight averages 2 it gives each hold its own white noise once. For example, white first-stage noise is counted once in each hold, while its flicker adds mainly above a few MHz.

### Figures

| Figure | Meaning |
|---|---|
| sampled_uv | ck1 hold, held charge, input referred |
| amplifier_uv | ck2 hold, input referred |
| input_noise_uv | both added in power, the row's figure |
| output_cm_mv | ck2 output common mode against vcm |
| mcp_p_ua, mcn_p_ua, mcp_n_ua, mcn_n_ua | ck2 rest current of each output device, from the operating point |
| top_decade_share | share of the noise power between 10 and 100 GHz |

The three noise figures are printed only when the ck2 output common mode lies within 50 mV of vcm and every output device rests between 0.1 nA (gmin_floor_na in the design file) and 5 uA. Below 0.1 nA the operating point follows the simulator's gmin, since 1e-12 S carries about 1 pA here. Above 5 uA, each side's half of the 10 uA output-stage budget, the output stage is no longer at rest. Otherwise the script prints the reason after "no noise figure". It exits non-zero and prints nothing if an input file is missing or garbled.

The spectra are large, so the script deletes them once read and keeps what it used in noise_spectra.csv. On the schematic at tt each spectrum file takes 6.5 MB and the summary 0.02 MB, and one run took 7.0 s of ngspice and 0.4 s of the script (`.venv/bin/python doc/scripts/noise_bench.py` at commit d8004c1, which writes doc/scripts/noise_bench.md).

Note that a noise figure says nothing about stability. `.noise` gives the same spectrum for a loop and for its unstable mirror, so the settle rows have to show that the stage settles.

### Checks

tests/test_noise.py runs both holds at tt on the committed schematic netlist. The sampled term must lie within 10 % of the budget's sqrt(2kT/(Cs+Cf)), 107.3 uV at 27 C. Without the common-mode loop the same run must print no noise figure. The script must fail on each missing input and on a truncated or garbled one.

doc/scripts/noise_bench.py makes the test's run and starts the script on it as signoff does. At commit d8004c1 it gives the figures below, with every output device resting at 0.288 nA.

| Figure | tt, schematic (uV) |
|---|---|
| sampled_uv | 135.3 |
| amplifier_uv | 23.7 |
| input_noise_uv | 137.3 |

The sampled term is 26 % above the hand value, so the check of the sampled term fails on the current stage. The same script gives 103.4 uV on commit aa4f7a4, before SAZ became a transmission gate, and 112.5 uV on commit 6627df7 with a 0.84/1.68 um gate. Commit 570e882 widened SAZ to 7.8/15.6 um, which is the only change it made to the netlists, and the term rose to 135.3 uV there.

### Results on the extracted stage

The figures below and the 40 samples are from `signoff run signoff/mdac15.toml` as CI ran it (.ci/run) on commit f4216c6, on the same stage as the gain results above. They have not been measured again on the current stage.

| Corner | sampled_uv | amplifier_uv | input_noise_uv |
|---|---|---|---|
| tt | 96 | 167 | 193 |
| ss_hot | 86 | 541 | 548 |
| ss_cold | 79 | 343 | 352 |
| ff_cold | 99 | 104 | 144 |
| ff_hot | 44 | 112 | 120 |

In 40 mismatch samples at tt, 17 print no figure because an output device rests below 50 nA, the lower bound of the bench at that commit, and the other 23 give 161 to 667 uV. At ff_hot the sampled term is low because SAZ, an nfet of 0.84/0.15 um at that commit, is nearly off while it passes the 1.215 V trip point, so the first stage's loop suppresses the held noise. Such an nfet is 351 kohm there with 10 mV across it, where the transmission gate that replaced it is 390 ohm (`.venv/bin/python doc/scripts/switch_resistance.py` at commit d8004c1, which writes doc/scripts/switch_resistance.md).
