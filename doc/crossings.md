# Crossings of the specification's ranges

This file is written by scripts/crossings.py (`make crossings`) and is not edited by hand. Each bench ran once, with
the core, bias and tune extracted from their layouts, at each crossing of process, supply, temperature and passives
that the specification's ranges allow and that the five sign-off corners leave out. psrr and wakeup ran with their 20
mismatch samples, so that wake_cm_mismatch is judged at every crossing. The last column copies what `signoff sim` said of each row of signoff/biquad.toml that was not met there.
`signoff sim` prints every row at every crossing, so rows that the specification holds at one corner only (idd at tt,
the node losses at tt) are printed there too, for information.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -20 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_cold_low_supply | ff | 1.62 V | -20 C | low |
| ss_cold_passives_low | ss | 1.62 V | -20 C | low |
| ss_hot_passives_low | ss | 1.62 V | 85 C | low |
| ff_cold_passives_high | ff | 1.98 V | -20 C | high |
| ff_hot_passives_high | ff | 1.98 V | 85 C | high |

| Crossing | Bench | Figures | Rows not met |
|---|---|---|---|
| ss_cold_high_supply | response | f3db_mhz=1.001, ripple_db=0.57096, gain_db=-0.34416, dev_db=0.1103, code=11 | none |
| ss_cold_high_supply --samples 20 | psrr | psrr_db=51.303..66.809(sigma 4.45), psrr_1meg_db=53.233..68.883(sigma 4.39), code=10..13(sigma 0.852) | none |
| ss_cold_high_supply | hd3 | hd3_dbc=-56.5, code=11 | none |
| ss_cold_high_supply --samples 20 | wakeup | settle_us=2.4448, cm_err_mv=1.0514, excursion_mv=38.611, release_us=0.81294, release_tail_pct=93.28, idd_ua=173.5, code=11; 20 samples: settle_us=1.8526..2.9434(sigma 0.289), cm_err_mv=0.036269..7.1764(sigma 1.84), excursion_mv=35.988..71.907(sigma 7.74), release_us=0.75796..0.86321(sigma 0.0271), release_tail_pct=89.689..95.33(sigma 1.71), idd_ua=164.15..183.67(sigma 5.44), code=10..13(sigma 0.852) | none |
| ss_cold_high_supply | codestep | clamp_gate_pct=0.00043863, settle_up_us=0.40966, settle_down_us=1.5107, settle_trim_us=0.57076, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=11 | none |
| ss_cold_high_supply | loops | pm_deg=76.821, loop_gm_ua_mv=0.17575, code=11, pm_a_code0_deg=80.468, ugf_a_code0_mhz=4.6725, gain_a_code0_db=50.273, loop_gm_a_code0_ua_mv=0.2702, pm_b_code0_deg=96.272, ugf_b_code0_mhz=1.5517, gain_b_code0_db=58.75, loop_gm_b_code0_ua_mv=0.090066, pm_a_code31_deg=76.821, ugf_a_code31_mhz=14.506, gain_a_code31_db=45.998, loop_gm_a_code31_ua_mv=0.9374, pm_b_code31_deg=89.026, ugf_b_code31_mhz=6.0792, gain_b_code31_db=58.151, loop_gm_b_code31_ua_mv=0.31246, loop_gm_a_ua_mv=0.52725, zero_a_khz=210.93, loop_gm_b_ua_mv=0.17575, zero_b_khz=210.85 | none |
| ss_cold_high_supply | pd | ipd_na=0.3261, iref_na=0.0040773, ipd_total_na=0.33018 | none |
| ss_cold_high_supply | noise | vn_uv=191.54, code=11, share_pairs_pct=4.0951, share_degeneration_pct=6.4263, share_tails_pct=57.433, share_loads_pct=31.579, share_sense_pct=0.086848, share_cmfb_pct=0.0010653, share_bias_pct=0.00016432, share_source_pct=0.37901, share_other_pct=5.101e-05 | none |
| ss_cold_high_supply | model | f3db_err_pct=0.39733, f3db_mhz=1.005, f3db_transistors_mhz=1.001, ripple_db=0.57045, ripple_transistors_db=0.57096, hd3_dbc=-56.081, im3_dbc=-49.779, vn_uv=191.48, gm_us=20.488, loss_a_pct=6.8866, loss_b_pct=3.4913, ca_pf=3.5759, cb_pf=3.9251, ca_gap_pct=-0.42991, cb_gap_pct=-0.33418, idd_ua=173.53, code=11 | none |
| ff_hot_low_supply | response | f3db_mhz=1.004, ripple_db=0.40998, gain_db=-0.4805, dev_db=0.15494, code=13 | none |
| ff_hot_low_supply --samples 20 | psrr | psrr_db=50.281..66.2(sigma 4.46), psrr_1meg_db=51.637..66.2(sigma 4.31), code=11..15(sigma 0.865) | none |
| ff_hot_low_supply | hd3 | hd3_dbc=-79.806, code=13 | none |
| ff_hot_low_supply --samples 20 | wakeup | settle_us=2.2306, cm_err_mv=1.8637, excursion_mv=36.88, release_us=0.7378, release_tail_pct=90.606, idd_ua=191.4, code=13; 20 samples: settle_us=1.8836..2.369(sigma 0.101), cm_err_mv=0.51758..8.0355(sigma 1.92), excursion_mv=34.605..78.384(sigma 10), release_us=0.71267..0.80643(sigma 0.0219), release_tail_pct=87.556..92.715(sigma 1.56), idd_ua=177.64..199.53(sigma 5.06), code=11..15(sigma 0.865) | none |
| ff_hot_low_supply | codestep | clamp_gate_pct=0.0034336, settle_up_us=0.8992, settle_down_us=1.6656, settle_trim_us=0.60446, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=13 | none |
| ff_hot_low_supply | loops | pm_deg=76.203, loop_gm_ua_mv=0.15162, code=13, pm_a_code0_deg=82.054, ugf_a_code0_mhz=4.2236, gain_a_code0_db=48.605, loop_gm_a_code0_ua_mv=0.21364, pm_b_code0_deg=87.068, ugf_b_code0_mhz=0.99625, gain_b_code0_db=54.051, loop_gm_b_code0_ua_mv=0.071213, pm_a_code31_deg=76.203, ugf_a_code31_mhz=13.739, gain_a_code31_db=45.428, loop_gm_a_code31_ua_mv=0.73925, pm_b_code31_deg=92.33, ugf_b_code31_mhz=4.5831, gain_b_code31_db=52.204, loop_gm_b_code31_ua_mv=0.24642, loop_gm_a_ua_mv=0.45486, zero_a_khz=317.43, loop_gm_b_ua_mv=0.15162, zero_b_khz=316.79 | none |
| ff_hot_low_supply | pd | ipd_na=79.783, iref_na=0.64806, ipd_total_na=80.431 | none |
| ff_hot_low_supply | noise | vn_uv=264.51, code=13, share_pairs_pct=3.8239, share_degeneration_pct=6.0984, share_tails_pct=59.863, share_loads_pct=29.816, share_sense_pct=0.11608, share_cmfb_pct=0.0013543, share_bias_pct=0.00025629, share_source_pct=0.28101, share_other_pct=7.0115e-05 | row noise, missed: 264.511 uVrms (at most 250) at ff_hot_low_supply |
| ff_hot_low_supply | model | f3db_err_pct=0.46905, f3db_mhz=1.0087, f3db_transistors_mhz=1.004, ripple_db=0.40806, ripple_transistors_db=0.40998, hd3_dbc=-79.62, im3_dbc=-60.108, vn_uv=264.4, gm_us=16.648, loss_a_pct=9.1736, loss_b_pct=4.7982, ca_pf=2.8348, cb_pf=3.2132, ca_gap_pct=-0.54744, cb_gap_pct=-0.40786, idd_ua=191.41, code=13 | row loss_a, missed: 9.17356 % (at most 8) at ff_hot_low_supply |
| ff_cold_low_supply | response | f3db_mhz=1.0197, ripple_db=0.44432, gain_db=-0.47472, dev_db=0.39888, code=5 | none |
| ff_cold_low_supply --samples 20 | psrr | psrr_db=45.701..60.272(sigma 4.24), psrr_1meg_db=47.4..60.272(sigma 3.81), code=3..6(sigma 0.681) | row psrr_1meg, missed: 47.4002 dB (at least 50) at ff_cold_low_supply sample 5; 20 values from 47.4 to 60.272, 6 outside<br>row psrr_margin, missed: 45.7014 dB (at least 50) at ff_cold_low_supply sample 11; 20 values from 45.701 to 60.272, 8 outside |
| ff_cold_low_supply | hd3 | hd3_dbc=-53.856, code=5 | none |
| ff_cold_low_supply --samples 20 | wakeup | settle_us=2.5349, cm_err_mv=1.5841, excursion_mv=32.873, release_us=1.0329, release_tail_pct=91.57, idd_ua=121.61, code=5; 20 samples: settle_us=2.0491..3.2626(sigma 0.223), cm_err_mv=0.32077..8.2004(sigma 2.03), excursion_mv=30.016..83.22(sigma 17.3), release_us=0.98714..1.1804(sigma 0.0403), release_tail_pct=87.186..94.404(sigma 2.15), idd_ua=107.66..123.34(sigma 4.16), code=3..6(sigma 0.681) | row wake_settle_mismatch, missed: 3.26261 us (at most 3) at ff_cold_low_supply sample 4; 20 values from 2.0491 to 3.2626, 1 outside |
| ff_cold_low_supply | codestep | clamp_gate_pct=0.00053563, settle_up_us=0.67672, settle_down_us=0.69695, settle_trim_us=0.55134, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=5 | none |
| ff_cold_low_supply | loops | pm_deg=75.175, loop_gm_ua_mv=0.12529, code=5, pm_a_code0_deg=80.959, ugf_a_code0_mhz=5.1596, gain_a_code0_db=49.318, loop_gm_a_code0_ua_mv=0.26123, pm_b_code0_deg=90.067, ugf_b_code0_mhz=1.2398, gain_b_code0_db=55.861, loop_gm_b_code0_ua_mv=0.087078, pm_a_code31_deg=75.175, ugf_a_code31_mhz=15.746, gain_a_code31_db=46.712, loop_gm_a_code31_ua_mv=0.85804, pm_b_code31_deg=91.406, ugf_b_code31_mhz=5.2699, gain_b_code31_db=54.069, loop_gm_b_code31_ua_mv=0.28602, loop_gm_a_ua_mv=0.37586, zero_a_khz=334.92, loop_gm_b_ua_mv=0.12529, zero_b_khz=321.34 | row loop_gm, missed: 0.125287 uA/mV (at least 0.15) at ff_cold_low_supply |
| ff_cold_low_supply | pd | ipd_na=0.53749, iref_na=0.0046797, ipd_total_na=0.54217 | none |
| ff_cold_low_supply | noise | vn_uv=196.5, code=5, share_pairs_pct=4.5085, share_degeneration_pct=7.3144, share_tails_pct=54.921, share_loads_pct=32.742, share_sense_pct=0.15183, share_cmfb_pct=0.0019335, share_bias_pct=0.00041506, share_source_pct=0.35982, share_other_pct=0.00011266 | none |
| ff_cold_low_supply | model | f3db_err_pct=0.48017, f3db_mhz=1.0246, f3db_transistors_mhz=1.0197, ripple_db=0.44248, ripple_transistors_db=0.44431, hd3_dbc=-53.849, im3_dbc=-46.205, vn_uv=196.42, gm_us=16.84, loss_a_pct=8.4783, loss_b_pct=4.6255, ca_pf=2.8354, cb_pf=3.2136, ca_gap_pct=-0.53804, cb_gap_pct=-0.40817, idd_ua=121.6, code=5 | row loss_a, missed: 8.47834 % (at most 8) at ff_cold_low_supply |
| ss_cold_passives_low | response | f3db_mhz=0.98425, ripple_db=0.4297, gain_db=-0.49329, dev_db=0.26209, code=5 | none |
| ss_cold_passives_low --samples 20 | psrr | psrr_db=46.507..60.745(sigma 4.16), psrr_1meg_db=47.844..60.745(sigma 3.82), code=4..7(sigma 0.733) | row psrr_1meg, missed: 47.844 dB (at least 50) at ss_cold_passives_low sample 5; 20 values from 47.844 to 60.745, 6 outside<br>row psrr_margin, missed: 46.5071 dB (at least 50) at ss_cold_passives_low sample 11; 20 values from 46.507 to 60.745, 8 outside |
| ss_cold_passives_low | hd3 | hd3_dbc=-53.611, code=5 | none |
| ss_cold_passives_low --samples 20 | wakeup | settle_us=2.5546, cm_err_mv=1.4784, excursion_mv=36.099, release_us=1.0814, release_tail_pct=92.614, idd_ua=120.23, code=5; 20 samples: settle_us=2.019..3.0385(sigma 0.197), cm_err_mv=0.27404..7.9961(sigma 1.99), excursion_mv=34.217..74.923(sigma 12.9), release_us=0.9855..1.1586(sigma 0.0367), release_tail_pct=88.182..95.097(sigma 2.05), idd_ua=113.39..130.19(sigma 4.72), code=4..7(sigma 0.733) | row wake_settle_mismatch, missed: 3.03855 us (at most 3) at ss_cold_passives_low sample 4; 20 values from 2.019 to 3.0385, 1 outside |
| ss_cold_passives_low | codestep | clamp_gate_pct=0.00059336, settle_up_us=0.66522, settle_down_us=0.76297, settle_trim_us=0.56184, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=5 | none |
| ss_cold_passives_low | loops | pm_deg=78.698, loop_gm_ua_mv=0.12329, code=5, pm_a_code0_deg=81.581, ugf_a_code0_mhz=4.8669, gain_a_code0_db=49.033, loop_gm_a_code0_ua_mv=0.257, pm_b_code0_deg=87.386, ugf_b_code0_mhz=1.1854, gain_b_code0_db=56.098, loop_gm_b_code0_ua_mv=0.085668, pm_a_code31_deg=78.698, ugf_a_code31_mhz=14.14, gain_a_code31_db=44.566, loop_gm_a_code31_ua_mv=0.83967, pm_b_code31_deg=92.004, ugf_b_code31_mhz=4.9877, gain_b_code31_db=54.166, loop_gm_b_code31_ua_mv=0.2799, loop_gm_a_ua_mv=0.36988, zero_a_khz=359.64, loop_gm_b_ua_mv=0.12329, zero_b_khz=330.88 | row loop_gm, missed: 0.123292 uA/mV (at least 0.15) at ss_cold_passives_low |
| ss_cold_passives_low | pd | ipd_na=0.24165, iref_na=0.0033168, ipd_total_na=0.24496 | none |
| ss_cold_passives_low | noise | vn_uv=201.79, code=5, share_pairs_pct=4.429, share_degeneration_pct=7.2358, share_tails_pct=55.073, share_loads_pct=32.752, share_sense_pct=0.16594, share_cmfb_pct=0.0019692, share_bias_pct=0.00043606, share_source_pct=0.3413, share_other_pct=0.00011381 | none |
| ss_cold_passives_low | model | f3db_err_pct=0.46377, f3db_mhz=0.98881, f3db_transistors_mhz=0.98425, ripple_db=0.42767, ripple_transistors_db=0.42969, hd3_dbc=-53.482, im3_dbc=-46.244, vn_uv=201.71, gm_us=16.286, loss_a_pct=8.6419, loss_b_pct=4.8846, ca_pf=2.838, cb_pf=3.2149, ca_gap_pct=-0.53894, cb_gap_pct=-0.40793, idd_ua=120.22, code=5 | row loss_a, missed: 8.64195 % (at most 8) at ss_cold_passives_low |
| ss_hot_passives_low | response | f3db_mhz=0.99219, ripple_db=0.39364, gain_db=-0.49229, dev_db=0.20885, code=14 | none |
| ss_hot_passives_low --samples 20 | psrr | psrr_db=50.823..66.875(sigma 4.49), psrr_1meg_db=51.846..66.875(sigma 4.41), code=13..16(sigma 0.852) | none |
| ss_hot_passives_low | hd3 | hd3_dbc=-81.116, code=14 | none |
| ss_hot_passives_low --samples 20 | wakeup | settle_us=2.1854, cm_err_mv=1.6635, excursion_mv=39.985, release_us=0.74343, release_tail_pct=90.993, idd_ua=197.66, code=14; 20 samples: settle_us=1.8069..2.2837(sigma 0.114), cm_err_mv=0.58929..7.7646(sigma 1.87), excursion_mv=37.429..69.21(sigma 6.72), release_us=0.69851..0.77966(sigma 0.0198), release_tail_pct=88.082..92.728(sigma 1.42), idd_ua=190.66..206.94(sigma 4.94), code=13..16(sigma 0.852) | row idd_mismatch, missed: 206.936 uA (at most 200) at ss_hot_passives_low sample 3; 20 values from 190.66 to 206.94, 7 outside |
| ss_hot_passives_low | codestep | clamp_gate_pct=0.00099899, settle_up_us=0.91291, settle_down_us=1.7586, settle_trim_us=0.60522, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=14 | none |
| ss_hot_passives_low | loops | pm_deg=79.757, loop_gm_ua_mv=0.15493, code=14, pm_a_code0_deg=82.66, ugf_a_code0_mhz=3.9903, gain_a_code0_db=48.372, loop_gm_a_code0_ua_mv=0.21061, pm_b_code0_deg=84.191, ugf_b_code0_mhz=0.96406, gain_b_code0_db=54.27, loop_gm_b_code0_ua_mv=0.070203, pm_a_code31_deg=79.757, ugf_a_code31_mhz=12.379, gain_a_code31_db=43.098, loop_gm_a_code31_ua_mv=0.72512, pm_b_code31_deg=92.874, ugf_b_code31_mhz=4.3555, gain_b_code31_db=52.297, loop_gm_b_code31_ua_mv=0.24171, loop_gm_a_ua_mv=0.46478, zero_a_khz=341.31, loop_gm_b_ua_mv=0.15493, zero_b_khz=340.51 | none |
| ss_hot_passives_low | pd | ipd_na=3.4225, iref_na=0.098913, ipd_total_na=3.5214 | none |
| ss_hot_passives_low | noise | vn_uv=269.62, code=14, share_pairs_pct=3.743, share_degeneration_pct=5.926, share_tails_pct=60.204, share_loads_pct=29.733, share_sense_pct=0.12186, share_cmfb_pct=0.0013161, share_bias_pct=0.00024492, share_source_pct=0.27046, share_other_pct=6.6432e-05 | row noise, missed: 269.621 uVrms (at most 250) at ss_hot_passives_low |
| ss_hot_passives_low | model | f3db_err_pct=0.47663, f3db_mhz=0.99692, f3db_transistors_mhz=0.99219, ripple_db=0.39136, ripple_transistors_db=0.39363, hd3_dbc=-87.834, im3_dbc=-61.447, vn_uv=269.51, gm_us=16.507, loss_a_pct=9.2978, loss_b_pct=4.9884, ca_pf=2.8375, cb_pf=3.2146, ca_gap_pct=-0.5505, cb_gap_pct=-0.40764, idd_ua=197.67, code=14 | row loss_a, missed: 9.29782 % (at most 8) at ss_hot_passives_low |
| ff_cold_passives_high | response | f3db_mhz=1.0094, ripple_db=0.58193, gain_db=-0.3397, dev_db=0.19489, code=10 | none |
| ff_cold_passives_high --samples 20 | psrr | psrr_db=50.438..66.075(sigma 4.5), psrr_1meg_db=52.841..68.565(sigma 4.35), code=8..12(sigma 0.827) | none |
| ff_cold_passives_high | hd3 | hd3_dbc=-56.105, code=10 | none |
| ff_cold_passives_high --samples 20 | wakeup | settle_us=2.5117, cm_err_mv=1.1564, excursion_mv=37.286, release_us=0.81492, release_tail_pct=93.221, idd_ua=167.14, code=10; 20 samples: settle_us=1.8716..3.2288(sigma 0.344), cm_err_mv=0.02774..7.4055(sigma 1.89), excursion_mv=33.559..77.699(sigma 9.89), release_us=0.78857..0.90536(sigma 0.0268), release_tail_pct=89.337..95.051(sigma 1.75), idd_ua=153.54..174.12(sigma 4.85), code=8..12(sigma 0.827) | row wake_settle_mismatch, missed: 3.22882 us (at most 3) at ff_cold_passives_high sample 4; 20 values from 1.8716 to 3.2288, 4 outside |
| ff_cold_passives_high | codestep | clamp_gate_pct=0.00036662, settle_up_us=0.80103, settle_down_us=1.4838, settle_trim_us=0.55295, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=10 | none |
| ff_cold_passives_high | loops | pm_deg=73.727, loop_gm_ua_mv=0.17104, code=10, pm_a_code0_deg=79.976, ugf_a_code0_mhz=4.9036, gain_a_code0_db=50.63, loop_gm_a_code0_ua_mv=0.27476, pm_b_code0_deg=96.343, ugf_b_code0_mhz=1.6476, gain_b_code0_db=58.497, loop_gm_b_code0_ua_mv=0.091587, pm_a_code31_deg=73.727, ugf_a_code31_mhz=15.923, gain_a_code31_db=48.539, loop_gm_a_code31_ua_mv=0.95437, pm_b_code31_deg=88.548, ugf_b_code31_mhz=6.3446, gain_b_code31_db=58.026, loop_gm_b_code31_ua_mv=0.31812, loop_gm_a_ua_mv=0.51313, zero_a_khz=196.24, loop_gm_b_ua_mv=0.17104, zero_b_khz=196.18 | none |
| ff_cold_passives_high | pd | ipd_na=1.1565, iref_na=0.0062432, ipd_total_na=1.1628 | none |
| ff_cold_passives_high | noise | vn_uv=187.92, code=10, share_pairs_pct=4.2009, share_degeneration_pct=6.603, share_tails_pct=56.995, share_loads_pct=31.722, share_sense_pct=0.083254, share_cmfb_pct=0.0010713, share_bias_pct=0.0001679, share_source_pct=0.39385, share_other_pct=5.2747e-05 | none |
| ff_cold_passives_high | model | f3db_err_pct=0.39705, f3db_mhz=1.0134, f3db_transistors_mhz=1.0094, ripple_db=0.58145, ripple_transistors_db=0.58193, hd3_dbc=-55.93, im3_dbc=-49.009, vn_uv=187.86, gm_us=20.616, loss_a_pct=6.867, loss_b_pct=3.3918, ca_pf=3.5731, cb_pf=3.9236, ca_gap_pct=-0.42849, cb_gap_pct=-0.33435, idd_ua=167.16, code=10 | none |
| ff_hot_passives_high | response | f3db_mhz=1.0027, ripple_db=0.54574, gain_db=-0.35002, dev_db=0.084705, code=22 | none |
| ff_hot_passives_high --samples 20 | psrr | psrr_db=54.16..70.348(sigma 4.58), psrr_1meg_db=56.379..76.817(sigma 5.34), code=20..24(sigma 0.875) | none |
| ff_hot_passives_high | hd3 | hd3_dbc=-98.853, code=22 | none |
| ff_hot_passives_high --samples 20 | wakeup | settle_us=2.26, cm_err_mv=1.5699, excursion_mv=49.294, release_us=0.57063, release_tail_pct=90.999, idd_ua=272.39, code=22; 20 samples: settle_us=1.7347..2.8703(sigma 0.249), cm_err_mv=0.51226..7.383(sigma 1.78), excursion_mv=46.84..71.369(sigma 5.13), release_us=0.55521..0.60501(sigma 0.0137), release_tail_pct=88.473..93.257(sigma 1.44), idd_ua=262.9..277.82(sigma 4.32), code=20..24(sigma 0.875) | row idd, missed: 272.393 uA (at most 200) at ff_hot_passives_high<br>row idd_mismatch, missed: 277.822 uA (at most 200) at ff_hot_passives_high sample 18; 20 values from 262.9 to 277.82, 20 outside |
| ff_hot_passives_high | codestep | clamp_gate_pct=0.0042986, settle_up_us=1.1507, settle_down_us=2.1239, settle_trim_us=1.1631, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=22 | none |
| ff_hot_passives_high | loops | pm_deg=75.568, loop_gm_ua_mv=0.2131, code=22, pm_a_code0_deg=80.779, ugf_a_code0_mhz=4.0161, gain_a_code0_db=50.152, loop_gm_a_code0_ua_mv=0.22255, pm_b_code0_deg=96.944, ugf_b_code0_mhz=1.2902, gain_b_code0_db=56.898, loop_gm_b_code0_ua_mv=0.074184, pm_a_code31_deg=75.568, ugf_a_code31_mhz=13.343, gain_a_code31_db=47.168, loop_gm_a_code31_ua_mv=0.79149, pm_b_code31_deg=89.409, ugf_b_code31_mhz=5.305, gain_b_code31_db=56.222, loop_gm_b_code31_ua_mv=0.26383, loop_gm_a_ua_mv=0.63931, zero_a_khz=186.82, loop_gm_b_ua_mv=0.2131, zero_b_khz=186.79 | none |
| ff_hot_passives_high | pd | ipd_na=158.14, iref_na=0.92486, ipd_total_na=159.06 | none |
| ff_hot_passives_high | noise | vn_uv=252.5, code=22, share_pairs_pct=3.6286, share_degeneration_pct=5.4119, share_tails_pct=61.357, share_loads_pct=29.23, share_sense_pct=0.062745, share_cmfb_pct=0.00072261, share_bias_pct=9.8913e-05, share_source_pct=0.3086, share_other_pct=3.1679e-05 | row noise, missed: 252.498 uVrms (at most 250) at ff_hot_passives_high |
| ff_hot_passives_high | model | f3db_err_pct=0.39616, f3db_mhz=1.0067, f3db_transistors_mhz=1.0027, ripple_db=0.54534, ripple_transistors_db=0.54574, hd3_dbc=-90.323, im3_dbc=-64.6, vn_uv=252.41, gm_us=20.539, loss_a_pct=7.4562, loss_b_pct=3.5388, ca_pf=3.5726, cb_pf=3.9233, ca_gap_pct=-0.43689, cb_gap_pct=-0.33424, idd_ua=272.42, code=22 | none |
| ff_cold --at code=0 | hd3 | hd3_dbc=-48.046, code=0 | none |

The runs were made one at a time by these commands, from the project's root:

```
signoff sim build/crossings.toml response --corner ss_cold_high_supply --out build/crossings/response.ss_cold_high_supply
signoff sim build/crossings.toml psrr --corner ss_cold_high_supply --samples 20 --out build/crossings/psrr.ss_cold_high_supply20
signoff sim build/crossings.toml hd3 --corner ss_cold_high_supply --out build/crossings/hd3.ss_cold_high_supply
signoff sim build/crossings.toml wakeup --corner ss_cold_high_supply --samples 20 --out build/crossings/wakeup.ss_cold_high_supply20
signoff sim build/crossings.toml codestep --corner ss_cold_high_supply --out build/crossings/codestep.ss_cold_high_supply
signoff sim build/crossings.toml loops --corner ss_cold_high_supply --out build/crossings/loops.ss_cold_high_supply
signoff sim build/crossings.toml pd --corner ss_cold_high_supply --out build/crossings/pd.ss_cold_high_supply
signoff sim build/crossings.toml noise --corner ss_cold_high_supply --out build/crossings/noise.ss_cold_high_supply
signoff sim build/crossings.toml model --corner ss_cold_high_supply --out build/crossings/model.ss_cold_high_supply
signoff sim build/crossings.toml response --corner ff_hot_low_supply --out build/crossings/response.ff_hot_low_supply
signoff sim build/crossings.toml psrr --corner ff_hot_low_supply --samples 20 --out build/crossings/psrr.ff_hot_low_supply20
signoff sim build/crossings.toml hd3 --corner ff_hot_low_supply --out build/crossings/hd3.ff_hot_low_supply
signoff sim build/crossings.toml wakeup --corner ff_hot_low_supply --samples 20 --out build/crossings/wakeup.ff_hot_low_supply20
signoff sim build/crossings.toml codestep --corner ff_hot_low_supply --out build/crossings/codestep.ff_hot_low_supply
signoff sim build/crossings.toml loops --corner ff_hot_low_supply --out build/crossings/loops.ff_hot_low_supply
signoff sim build/crossings.toml pd --corner ff_hot_low_supply --out build/crossings/pd.ff_hot_low_supply
signoff sim build/crossings.toml noise --corner ff_hot_low_supply --out build/crossings/noise.ff_hot_low_supply
signoff sim build/crossings.toml model --corner ff_hot_low_supply --out build/crossings/model.ff_hot_low_supply
signoff sim build/crossings.toml response --corner ff_cold_low_supply --out build/crossings/response.ff_cold_low_supply
signoff sim build/crossings.toml psrr --corner ff_cold_low_supply --samples 20 --out build/crossings/psrr.ff_cold_low_supply20
signoff sim build/crossings.toml hd3 --corner ff_cold_low_supply --out build/crossings/hd3.ff_cold_low_supply
signoff sim build/crossings.toml wakeup --corner ff_cold_low_supply --samples 20 --out build/crossings/wakeup.ff_cold_low_supply20
signoff sim build/crossings.toml codestep --corner ff_cold_low_supply --out build/crossings/codestep.ff_cold_low_supply
signoff sim build/crossings.toml loops --corner ff_cold_low_supply --out build/crossings/loops.ff_cold_low_supply
signoff sim build/crossings.toml pd --corner ff_cold_low_supply --out build/crossings/pd.ff_cold_low_supply
signoff sim build/crossings.toml noise --corner ff_cold_low_supply --out build/crossings/noise.ff_cold_low_supply
signoff sim build/crossings.toml model --corner ff_cold_low_supply --out build/crossings/model.ff_cold_low_supply
signoff sim build/crossings.toml response --corner ss_cold_passives_low --out build/crossings/response.ss_cold_passives_low
signoff sim build/crossings.toml psrr --corner ss_cold_passives_low --samples 20 --out build/crossings/psrr.ss_cold_passives_low20
signoff sim build/crossings.toml hd3 --corner ss_cold_passives_low --out build/crossings/hd3.ss_cold_passives_low
signoff sim build/crossings.toml wakeup --corner ss_cold_passives_low --samples 20 --out build/crossings/wakeup.ss_cold_passives_low20
signoff sim build/crossings.toml codestep --corner ss_cold_passives_low --out build/crossings/codestep.ss_cold_passives_low
signoff sim build/crossings.toml loops --corner ss_cold_passives_low --out build/crossings/loops.ss_cold_passives_low
signoff sim build/crossings.toml pd --corner ss_cold_passives_low --out build/crossings/pd.ss_cold_passives_low
signoff sim build/crossings.toml noise --corner ss_cold_passives_low --out build/crossings/noise.ss_cold_passives_low
signoff sim build/crossings.toml model --corner ss_cold_passives_low --out build/crossings/model.ss_cold_passives_low
signoff sim build/crossings.toml response --corner ss_hot_passives_low --out build/crossings/response.ss_hot_passives_low
signoff sim build/crossings.toml psrr --corner ss_hot_passives_low --samples 20 --out build/crossings/psrr.ss_hot_passives_low20
signoff sim build/crossings.toml hd3 --corner ss_hot_passives_low --out build/crossings/hd3.ss_hot_passives_low
signoff sim build/crossings.toml wakeup --corner ss_hot_passives_low --samples 20 --out build/crossings/wakeup.ss_hot_passives_low20
signoff sim build/crossings.toml codestep --corner ss_hot_passives_low --out build/crossings/codestep.ss_hot_passives_low
signoff sim build/crossings.toml loops --corner ss_hot_passives_low --out build/crossings/loops.ss_hot_passives_low
signoff sim build/crossings.toml pd --corner ss_hot_passives_low --out build/crossings/pd.ss_hot_passives_low
signoff sim build/crossings.toml noise --corner ss_hot_passives_low --out build/crossings/noise.ss_hot_passives_low
signoff sim build/crossings.toml model --corner ss_hot_passives_low --out build/crossings/model.ss_hot_passives_low
signoff sim build/crossings.toml response --corner ff_cold_passives_high --out build/crossings/response.ff_cold_passives_high
signoff sim build/crossings.toml psrr --corner ff_cold_passives_high --samples 20 --out build/crossings/psrr.ff_cold_passives_high20
signoff sim build/crossings.toml hd3 --corner ff_cold_passives_high --out build/crossings/hd3.ff_cold_passives_high
signoff sim build/crossings.toml wakeup --corner ff_cold_passives_high --samples 20 --out build/crossings/wakeup.ff_cold_passives_high20
signoff sim build/crossings.toml codestep --corner ff_cold_passives_high --out build/crossings/codestep.ff_cold_passives_high
signoff sim build/crossings.toml loops --corner ff_cold_passives_high --out build/crossings/loops.ff_cold_passives_high
signoff sim build/crossings.toml pd --corner ff_cold_passives_high --out build/crossings/pd.ff_cold_passives_high
signoff sim build/crossings.toml noise --corner ff_cold_passives_high --out build/crossings/noise.ff_cold_passives_high
signoff sim build/crossings.toml model --corner ff_cold_passives_high --out build/crossings/model.ff_cold_passives_high
signoff sim build/crossings.toml response --corner ff_hot_passives_high --out build/crossings/response.ff_hot_passives_high
signoff sim build/crossings.toml psrr --corner ff_hot_passives_high --samples 20 --out build/crossings/psrr.ff_hot_passives_high20
signoff sim build/crossings.toml hd3 --corner ff_hot_passives_high --out build/crossings/hd3.ff_hot_passives_high
signoff sim build/crossings.toml wakeup --corner ff_hot_passives_high --samples 20 --out build/crossings/wakeup.ff_hot_passives_high20
signoff sim build/crossings.toml codestep --corner ff_hot_passives_high --out build/crossings/codestep.ff_hot_passives_high
signoff sim build/crossings.toml loops --corner ff_hot_passives_high --out build/crossings/loops.ff_hot_passives_high
signoff sim build/crossings.toml pd --corner ff_hot_passives_high --out build/crossings/pd.ff_hot_passives_high
signoff sim build/crossings.toml noise --corner ff_hot_passives_high --out build/crossings/noise.ff_hot_passives_high
signoff sim build/crossings.toml model --corner ff_hot_passives_high --out build/crossings/model.ff_hot_passives_high
signoff sim build/crossings.toml hd3 --corner ff_cold --at code=0 --out build/crossings/hd3.ff_coldcode=0
```
