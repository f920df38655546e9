# A faster 1.5-bit stage with smaller capacitors: 8 bits at 60 MS/s, a test case of the tool
kit = "sky130A"

[stage]
fs_hz = 60e6
bits = 8
vdd = 1.8
vcm = 0.9
vref = 1.0                 # differential
input_range = 1.0          # +-, differential
thresholds = 0.25          # sub-ADC decision levels, +-
t_nonoverlap_ns = 1.0      # largest gap the clock source may produce

[capacitors]
cs_ff = 180.0
cf_ff = 180.0
cc_ff = 100.0
load_ff = 360.0            # next stage's Cs plus Cf, per side, closed in ck2
cmfb_ff = 25.0             # each of the four CMFB capacitors
vfb_ff = 0.0               # CMFB hold capacitor from vfb to VSS; 0 draws none

[amplifier]
second_stage_bias = "vcm"  # load gates of the second stage: vcm or vcm_lvt
iref_ua = 10.0
first_stage_ua = 100.0
second_branch_ua = 20.0
output_rest_ua = 10.0
bias_ua = 20.0
gmin_floor_na = 0.1         # noise bench: a rest current under this follows gmin (1e-12 S is about 1 pA here)

[budget]
temp_c = [27.0, 85.0]
systematic_mv = 4.0
random_mv = 3.8
worst_of_sigma = 2.25      # worst of 40 samples
gain_error_mv = 1.4
settling_error_mv = 0.8
deadzone_error_mv = 1.4
sampling_error_mv = 0.4
full_scale_residue_v = 1.0
cap_mismatch_coeff = 0.0047   # cap_mim_m3_1 sigma(dC/C) * sqrt(area in um2)
summing_parasitic_ff = 25.0   # summing-node wiring and switch junctions, per side
x1_wiring_ff = 35.0           # first-stage output wiring after extraction, per side; the search adds it to its netlists
vc_wiring_ff = 0.0            # each second-stage output (vcp, vcn); extraction finds about 9 fF, but the search with
                              # 9 fF ranked first a set that settles worse after extraction, so it is left out
second_stage_offset_mv = 5.0  # sigma, per side
saz_injection_mv = 0.05       # sigma at the summing node, per side

# the stage's own specification; no locked one stands behind it
[spec]
residue_error_mv = 7.8
ringing_mv = 3.9
dc_gain_db = 54.0
static_current_ua = 400.0
input_noise_uv = 1000.0

# budget figures from hand calculations: (8.333 - 1) ns / (9 ln 2), 2^9, sqrt(2 kT / 360 fF) at 300.15 K and
# 358.15 K, 100 + 360 fF against 2 x 180 fF, and 1 V times 2^-9
[hand]
tau_ns = [1.176, 5e-4]
gain_floor = [512, 0.5]
gain_floor_db = [54.2, 0.05]
sampled_27c_uv = [152, 0.5]
sampled_85c_uv = [166, 0.5]
cc_plus_cla_ff = [460, 0.5]
two_c1_ff = [360, 0.5]
stability_holds = [1, 0]
tau_bound_error_uv = [1953, 0.5]

[clock]
ckx_lead_ns = 3.5
ckaz_lead_ns = 0.3
edge_ns = 0.1
freeze_lead_ns = 1.0       # the next stage's auto-zero may freeze the residue this early

