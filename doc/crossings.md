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
| ss_cold_high_supply | response | f3db_mhz=0.99052, ripple_db=0.57427, gain_db=-0.29131, dev_db=0.22027, code=11 | none |
| ss_cold_high_supply --samples 20 | psrr | psrr_db=47.857..61.713(sigma 3.75), psrr_1meg_db=49.566..66.322(sigma 4.45), code=11..12(sigma 0.47) | row psrr_1meg, missed: 49.5656 dB (at least 50) at ss_cold_high_supply sample 7; 20 values from 49.566 to 66.322, 1 outside |
| ss_cold_high_supply | hd3 | hd3_dbc=-56.459, code=11 | none |
| ss_cold_high_supply --samples 20 | wakeup | settle_us=3.2501, cm_err_mv=1.9, excursion_mv=34.94, release_us=0.83312, release_tail_pct=93.301, idd_ua=182.55, code=11; 20 samples: settle_us=1.9728..4.5623(sigma 0.874), cm_err_mv=0.10573..5.8482(sigma 1.82), excursion_mv=33.517..38.925(sigma 1.47), release_us=0.7535..0.88098(sigma 0.0268), release_tail_pct=89.41..94.938(sigma 1.53), idd_ua=178.56..195.1(sigma 5.48), code=11..12(sigma 0.47) | none |
| ss_cold_high_supply | codestep | clamp_gate_pct=0.00047105, settle_up_us=0.55158, settle_down_us=1.1833, settle_trim_us=0.69983, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=11 | none |
| ss_cold_high_supply | loops | pm_deg=73.688, loop_gm_ua_mv=0.19225, code=11, pm_a_code0_deg=73.688, ugf_a_code0_mhz=4.6412, gain_a_code0_db=51.14, loop_gm_a_code0_ua_mv=0.296, pm_b_code0_deg=85.191, ugf_b_code0_mhz=1.8162, gain_b_code0_db=59.629, loop_gm_b_code0_ua_mv=0.098668, pm_a_code31_deg=74.256, ugf_a_code31_mhz=14.239, gain_a_code31_db=46.947, loop_gm_a_code31_ua_mv=1.0216, pm_b_code31_deg=85.341, ugf_b_code31_mhz=6.0173, gain_b_code31_db=59.026, loop_gm_b_code31_ua_mv=0.34053, loop_gm_a_ua_mv=0.57676, zero_a_khz=97.654, loop_gm_b_ua_mv=0.19225, zero_b_khz=97.001 | none |
| ss_cold_high_supply | pd | ipd_na=0.33109, iref_na=0.0040772, ipd_total_na=0.33516 | none |
| ss_cold_high_supply | noise | vn_uv=192.15, code=11, share_pairs_pct=4.0377, share_degeneration_pct=6.4009, share_tails_pct=57.925, share_loads_pct=31.172, share_sense_pct=0.08714, share_cmfb_pct=0.0011231, share_bias_pct=0.00012101, share_source_pct=0.37672, share_other_pct=4.3361e-05 | none |
| ss_cold_high_supply | model | f3db_err_pct=0.39535, f3db_mhz=0.99443, f3db_transistors_mhz=0.99052, ripple_db=0.57356, ripple_transistors_db=0.57427, hd3_dbc=-56.063, im3_dbc=-49.724, vn_uv=192.08, gm_us=20.42, loss_a_pct=6.6766, loss_b_pct=3.4977, ca_pf=3.5837, cb_pf=3.9263, ca_gap_pct=-0.42397, cb_gap_pct=-0.33353, idd_ua=182.56, code=11 | none |
| ff_hot_low_supply | response | f3db_mhz=0.99708, ripple_db=0.41408, gain_db=-0.44221, dev_db=0.14475, code=13 | none |
| ff_hot_low_supply --samples 20 | psrr | psrr_db=47.397..60.069(sigma 3.47), psrr_1meg_db=49.358..64.589(sigma 4.21), code=12..14(sigma 0.641) | row psrr_1meg, missed: 49.358 dB (at least 50) at ff_hot_low_supply sample 7; 20 values from 49.358 to 64.589, 1 outside |
| ff_hot_low_supply | hd3 | hd3_dbc=-78.147, code=13 | none |
| ff_hot_low_supply --samples 20 | wakeup | settle_us=1.8638, cm_err_mv=0.095102, excursion_mv=32.754, release_us=0.75562, release_tail_pct=90.843, idd_ua=201.21, code=13; 20 samples: settle_us=1.8212..2.9765(sigma 0.357), cm_err_mv=0.053088..2.9965(sigma 0.882), excursion_mv=31.713..35.336(sigma 1.07), release_us=0.71411..0.7888(sigma 0.0196), release_tail_pct=87.128..92.022(sigma 1.44), idd_ua=189.69..211.9(sigma 5.72), code=12..14(sigma 0.641) | row idd, missed: 201.21 uA (at most 200) at ff_hot_low_supply |
| ff_hot_low_supply | codestep | clamp_gate_pct=0.0034991, settle_up_us=0.52501, settle_down_us=1.2046, settle_trim_us=0.68881, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=13 | none |
| ff_hot_low_supply | loops | pm_deg=72.16, loop_gm_ua_mv=0.16628, code=13, pm_a_code0_deg=72.16, ugf_a_code0_mhz=4.4296, gain_a_code0_db=49.48, loop_gm_a_code0_ua_mv=0.23493, pm_b_code0_deg=84.52, ugf_b_code0_mhz=1.4399, gain_b_code0_db=54.934, loop_gm_b_code0_ua_mv=0.07831, pm_a_code31_deg=72.469, ugf_a_code31_mhz=13.525, gain_a_code31_db=46.342, loop_gm_a_code31_ua_mv=0.80734, pm_b_code31_deg=85.052, ugf_b_code31_mhz=4.7649, gain_b_code31_db=53.083, loop_gm_b_code31_ua_mv=0.26911, loop_gm_a_ua_mv=0.49885, zero_a_khz=145.01, loop_gm_b_ua_mv=0.16628, zero_b_khz=129.13 | none |
| ff_hot_low_supply | pd | ipd_na=79.88, iref_na=0.64806, ipd_total_na=80.528 | none |
| ff_hot_low_supply | noise | vn_uv=264.86, code=13, share_pairs_pct=3.792, share_degeneration_pct=6.0827, share_tails_pct=60.121, share_loads_pct=29.606, share_sense_pct=0.11632, share_cmfb_pct=0.0013357, share_bias_pct=0.00016532, share_source_pct=0.28034, share_other_pct=5.7751e-05 | row noise, missed: 264.863 uVrms (at most 250) at ff_hot_low_supply |
| ff_hot_low_supply | model | f3db_err_pct=0.48136, f3db_mhz=1.0019, f3db_transistors_mhz=0.99708, ripple_db=0.41219, ripple_transistors_db=0.41408, hd3_dbc=-79.497, im3_dbc=-60.193, vn_uv=264.75, gm_us=16.629, loss_a_pct=9.0148, loss_b_pct=4.8018, ca_pf=2.8425, cb_pf=3.2144, ca_gap_pct=-0.54299, cb_gap_pct=-0.40737, idd_ua=201.21, code=13 | row loss_a, missed: 9.01484 % (at most 8) at ff_hot_low_supply |
| ff_cold_low_supply | response | f3db_mhz=1.0108, ripple_db=0.44783, gain_db=-0.4349, dev_db=0.23964, code=5 | none |
| ff_cold_low_supply --samples 20 | psrr | psrr_db=44.289..57.962(sigma 3.71), psrr_1meg_db=46.413..60.891(sigma 4.38), code=4..5(sigma 0.503) | row psrr_1meg, missed: 46.4126 dB (at least 50) at ff_cold_low_supply sample 7; 20 values from 46.413 to 60.891, 5 outside |
| ff_cold_low_supply | hd3 | hd3_dbc=-53.962, code=5 | none |
| ff_cold_low_supply --samples 20 | wakeup | settle_us=2.5323, cm_err_mv=0.30478, excursion_mv=29.892, release_us=1.0672, release_tail_pct=92.147, idd_ua=127.75, code=5; 20 samples: settle_us=2.1832..3.5822(sigma 0.396), cm_err_mv=0.055295..2.8828(sigma 0.899), excursion_mv=26.461..31.34(sigma 1.17), release_us=0.99682..1.1367(sigma 0.0368), release_tail_pct=86.627..94.016(sigma 2.02), idd_ua=117.18..131.4(sigma 4.44), code=4..5(sigma 0.503) | none |
| ff_cold_low_supply | codestep | clamp_gate_pct=0.00057973, settle_up_us=0.38951, settle_down_us=1.0108, settle_trim_us=0.60458, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=5 | none |
| ff_cold_low_supply | loops | pm_deg=72.376, loop_gm_ua_mv=0.13735, code=5, pm_a_code0_deg=72.41, ugf_a_code0_mhz=5.3168, gain_a_code0_db=50.166, loop_gm_a_code0_ua_mv=0.28671, pm_b_code0_deg=84.67, ugf_b_code0_mhz=1.7361, gain_b_code0_db=56.721, loop_gm_b_code0_ua_mv=0.095569, pm_a_code31_deg=72.376, ugf_a_code31_mhz=15.563, gain_a_code31_db=47.541, loop_gm_a_code31_ua_mv=0.93385, pm_b_code31_deg=84.973, ugf_b_code31_mhz=5.4263, gain_b_code31_db=54.888, loop_gm_b_code31_ua_mv=0.31128, loop_gm_a_ua_mv=0.41205, zero_a_khz=152.84, loop_gm_b_ua_mv=0.13735, zero_b_khz=121.27 | row loop_gm, missed: 0.137349 uA/mV (at least 0.15) at ff_cold_low_supply |
| ff_cold_low_supply | pd | ipd_na=0.54219, iref_na=0.0046797, ipd_total_na=0.54687 | none |
| ff_cold_low_supply | noise | vn_uv=197.19, code=5, share_pairs_pct=4.4505, share_degeneration_pct=7.2805, share_tails_pct=55.21, share_loads_pct=32.547, share_sense_pct=0.15206, share_cmfb_pct=0.001909, share_bias_pct=0.00025757, share_source_pct=0.35736, share_other_pct=9.3155e-05 | none |
| ff_cold_low_supply | model | f3db_err_pct=0.46988, f3db_mhz=1.0155, f3db_transistors_mhz=1.0108, ripple_db=0.44579, ripple_transistors_db=0.44783, hd3_dbc=-53.867, im3_dbc=-46.213, vn_uv=197.11, gm_us=16.793, loss_a_pct=8.3284, loss_b_pct=4.6386, ca_pf=2.8429, cb_pf=3.2147, ca_gap_pct=-0.53629, cb_gap_pct=-0.40759, idd_ua=127.76, code=5 | row loss_a, missed: 8.32838 % (at most 8) at ff_cold_low_supply |
| ss_cold_passives_low | response | f3db_mhz=1.0135, ripple_db=0.43651, gain_db=-0.44838, dev_db=0.29959, code=6 | none |
| ss_cold_passives_low --samples 20 | psrr | psrr_db=44.824..58.051(sigma 3.74), psrr_1meg_db=46.809..61.298(sigma 4.51), code=5..6(sigma 0.51) | row psrr_1meg, missed: 46.8089 dB (at least 50) at ss_cold_passives_low sample 7; 20 values from 46.809 to 61.298, 5 outside |
| ss_cold_passives_low | hd3 | hd3_dbc=-54.583, code=6 | none |
| ss_cold_passives_low --samples 20 | wakeup | settle_us=2.4644, cm_err_mv=0.29818, excursion_mv=34.775, release_us=1.0585, release_tail_pct=92.893, idd_ua=134.63, code=6; 20 samples: settle_us=2.1763..3.3285(sigma 0.336), cm_err_mv=0.070012..2.6897(sigma 0.841), excursion_mv=30.854..36.167(sigma 1.33), release_us=0.99201..1.1693(sigma 0.0413), release_tail_pct=87.948..94.655(sigma 1.89), idd_ua=123.76..137.7(sigma 4.32), code=5..6(sigma 0.51) | none |
| ss_cold_passives_low | codestep | clamp_gate_pct=0.00065664, settle_up_us=0.41643, settle_down_us=1.0418, settle_trim_us=0.61981, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=6 | none |
| ss_cold_passives_low | loops | pm_deg=72.265, loop_gm_ua_mv=0.14307, code=6, pm_a_code0_deg=72.265, ugf_a_code0_mhz=5.0812, gain_a_code0_db=49.882, loop_gm_a_code0_ua_mv=0.28212, pm_b_code0_deg=84.114, ugf_b_code0_mhz=1.6844, gain_b_code0_db=56.952, loop_gm_b_code0_ua_mv=0.09404, pm_a_code31_deg=75.219, ugf_a_code31_mhz=14.04, gain_a_code31_db=45.428, loop_gm_a_code31_ua_mv=0.91375, pm_b_code31_deg=85.006, ugf_b_code31_mhz=5.1918, gain_b_code31_db=54.967, loop_gm_b_code31_ua_mv=0.30458, loop_gm_a_ua_mv=0.42922, zero_a_khz=164.65, loop_gm_b_ua_mv=0.14307, zero_b_khz=128.64 | row loop_gm, missed: 0.143074 uA/mV (at least 0.15) at ss_cold_passives_low |
| ss_cold_passives_low | pd | ipd_na=0.24624, iref_na=0.0033167, ipd_total_na=0.24955 | none |
| ss_cold_passives_low | noise | vn_uv=200.73, code=6, share_pairs_pct=4.2858, share_degeneration_pct=7.0488, share_tails_pct=55.886, share_loads_pct=32.277, share_sense_pct=0.15546, share_cmfb_pct=0.0018047, share_bias_pct=0.00023684, share_source_pct=0.34479, share_other_pct=8.5894e-05 | none |
| ss_cold_passives_low | model | f3db_err_pct=0.46998, f3db_mhz=1.0183, f3db_transistors_mhz=1.0135, ripple_db=0.43436, ripple_transistors_db=0.4365, hd3_dbc=-54.369, im3_dbc=-47.21, vn_uv=200.65, gm_us=16.868, loss_a_pct=8.4231, loss_b_pct=4.7921, ca_pf=2.8457, cb_pf=3.2161, ca_gap_pct=-0.53653, cb_gap_pct=-0.40739, idd_ua=134.64, code=6 | row loss_a, missed: 8.42308 % (at most 8) at ss_cold_passives_low |
| ss_hot_passives_low | response | f3db_mhz=1.0084, ripple_db=0.39752, gain_db=-0.4537, dev_db=0.2494, code=15 | none |
| ss_hot_passives_low --samples 20 | psrr | psrr_db=47.854..60.353(sigma 3.49), psrr_1meg_db=49.603..65.738(sigma 4.27), code=14..15(sigma 0.513) | row psrr_1meg, missed: 49.6035 dB (at least 50) at ss_hot_passives_low sample 7; 20 values from 49.603 to 65.738, 1 outside |
| ss_hot_passives_low | hd3 | hd3_dbc=-79.998, code=15 | none |
| ss_hot_passives_low --samples 20 | wakeup | settle_us=1.8422, cm_err_mv=0.20403, excursion_mv=36.476, release_us=0.73406, release_tail_pct=90.835, idd_ua=216.28, code=15; 20 samples: settle_us=1.8531..2.7959(sigma 0.269), cm_err_mv=0.096773..2.9597(sigma 0.845), excursion_mv=35.373..39.13(sigma 0.814), release_us=0.69914..0.77298(sigma 0.0182), release_tail_pct=87.647..92.256(sigma 1.32), idd_ua=204.46..219.65(sigma 4.44), code=14..15(sigma 0.513) | row idd, missed: 216.282 uA (at most 200) at ss_hot_passives_low |
| ss_hot_passives_low | codestep | clamp_gate_pct=0.0010812, settle_up_us=0.56401, settle_down_us=1.8706, settle_trim_us=0.68322, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=15 | none |
| ss_hot_passives_low | loops | pm_deg=71.918, loop_gm_ua_mv=0.17595, code=15, pm_a_code0_deg=71.918, ugf_a_code0_mhz=4.2453, gain_a_code0_db=49.248, loop_gm_a_code0_ua_mv=0.23163, pm_b_code0_deg=83.89, ugf_b_code0_mhz=1.4002, gain_b_code0_db=55.147, loop_gm_b_code0_ua_mv=0.077211, pm_a_code31_deg=75.212, ugf_a_code31_mhz=12.281, gain_a_code31_db=44.066, loop_gm_a_code31_ua_mv=0.79174, pm_b_code31_deg=84.986, ugf_b_code31_mhz=4.5871, gain_b_code31_db=53.152, loop_gm_b_code31_ua_mv=0.26391, loop_gm_a_ua_mv=0.52785, zero_a_khz=156.78, loop_gm_b_ua_mv=0.17595, zero_b_khz=135.55 | none |
| ss_hot_passives_low | pd | ipd_na=3.4725, iref_na=0.098913, ipd_total_na=3.5714 | none |
| ss_hot_passives_low | noise | vn_uv=268.43, code=15, share_pairs_pct=3.6811, share_degeneration_pct=5.8295, share_tails_pct=60.694, share_loads_pct=29.403, share_sense_pct=0.11742, share_cmfb_pct=0.0012463, share_bias_pct=0.00014676, share_source_pct=0.27278, share_other_pct=5.2049e-05 | row noise, missed: 268.434 uVrms (at most 250) at ss_hot_passives_low |
| ss_hot_passives_low | model | f3db_err_pct=0.46634, f3db_mhz=1.0131, f3db_transistors_mhz=1.0084, ripple_db=0.39541, ripple_transistors_db=0.39753, hd3_dbc=-88.387, im3_dbc=-62.498, vn_uv=268.33, gm_us=16.869, loss_a_pct=9.1462, loss_b_pct=4.9456, ca_pf=2.8454, cb_pf=3.2158, ca_gap_pct=-0.54201, cb_gap_pct=-0.40715, idd_ua=216.29, code=15 | row loss_a, missed: 9.14619 % (at most 8) at ss_hot_passives_low |
| ff_cold_passives_high | response | f3db_mhz=0.99881, ripple_db=0.58538, gain_db=-0.28105, dev_db=0.12096, code=10 | none |
| ff_cold_passives_high --samples 20 | psrr | psrr_db=47.305..60.634(sigma 3.73), psrr_1meg_db=49.252..65.746(sigma 4.46), code=9..11(sigma 0.641) | row psrr_1meg, missed: 49.2517 dB (at least 50) at ff_cold_passives_high sample 7; 20 values from 49.252 to 65.746, 1 outside |
| ff_cold_passives_high | hd3 | hd3_dbc=-56.126, code=10 | none |
| ff_cold_passives_high --samples 20 | wakeup | settle_us=3.4069, cm_err_mv=2.0495, excursion_mv=33.562, release_us=0.8368, release_tail_pct=93.452, idd_ua=175.91, code=10; 20 samples: settle_us=2.0185..4.9288(sigma 0.971), cm_err_mv=0.12236..6.4113(sigma 2.02), excursion_mv=29.916..36.399(sigma 1.45), release_us=0.78419..0.88813(sigma 0.0268), release_tail_pct=89.078..94.82(sigma 1.61), idd_ua=163.74..186.51(sigma 5.81), code=9..11(sigma 0.641) | none |
| ff_cold_passives_high | codestep | clamp_gate_pct=0.00040094, settle_up_us=0.51396, settle_down_us=1.1403, settle_trim_us=0.69171, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=10 | none |
| ff_cold_passives_high | loops | pm_deg=71.613, loop_gm_ua_mv=0.1871, code=10, pm_a_code0_deg=73.709, ugf_a_code0_mhz=4.8456, gain_a_code0_db=51.491, loop_gm_a_code0_ua_mv=0.30089, pm_b_code0_deg=85.464, ugf_b_code0_mhz=1.8755, gain_b_code0_db=59.383, loop_gm_b_code0_ua_mv=0.1003, pm_a_code31_deg=71.613, ugf_a_code31_mhz=15.578, gain_a_code31_db=49.431, loop_gm_a_code31_ua_mv=1.0401, pm_b_code31_deg=85.283, ugf_b_code31_mhz=6.2661, gain_b_code31_db=58.922, loop_gm_b_code31_ua_mv=0.3467, loop_gm_a_ua_mv=0.56128, zero_a_khz=90.529, loop_gm_b_ua_mv=0.1871, zero_b_khz=90.387 | none |
| ff_cold_passives_high | pd | ipd_na=1.1616, iref_na=0.0062431, ipd_total_na=1.1678 | none |
| ff_cold_passives_high | noise | vn_uv=188.38, code=10, share_pairs_pct=4.1433, share_degeneration_pct=6.5789, share_tails_pct=57.491, share_loads_pct=31.31, share_sense_pct=0.083557, share_cmfb_pct=0.0011438, share_bias_pct=0.00012557, share_source_pct=0.392, share_other_pct=4.5215e-05 | none |
| ff_cold_passives_high | model | f3db_err_pct=0.40361, f3db_mhz=1.0028, f3db_transistors_mhz=0.99881, ripple_db=0.58502, ripple_transistors_db=0.58537, hd3_dbc=-55.887, im3_dbc=-48.94, vn_uv=188.31, gm_us=20.56, loss_a_pct=6.6324, loss_b_pct=3.3962, ca_pf=3.5807, cb_pf=3.9248, ca_gap_pct=-0.42577, cb_gap_pct=-0.33369, idd_ua=175.9, code=10 | none |
| ff_hot_passives_high | response | f3db_mhz=0.99458, ripple_db=0.5506, gain_db=-0.30028, dev_db=0.12939, code=22 | none |
| ff_hot_passives_high --samples 20 | psrr | psrr_db=50.157..62.125(sigma 3.27), psrr_1meg_db=52.018..64.96(sigma 3.55), code=21..23(sigma 0.641) | none |
| ff_hot_passives_high | hd3 | hd3_dbc=-92.917, code=22 | none |
| ff_hot_passives_high --samples 20 | wakeup | settle_us=2.9732, cm_err_mv=2.6304, excursion_mv=48.283, release_us=0.58227, release_tail_pct=91.907, idd_ua=286.68, code=22; 20 samples: settle_us=1.7119..4.2475(sigma 0.895), cm_err_mv=0.22874..6.7032(sigma 2.04), excursion_mv=44.776..53.295(sigma 2.01), release_us=0.54152..0.60602(sigma 0.0142), release_tail_pct=88.443..92.576(sigma 1.22), idd_ua=280.44..299.19(sigma 6.74), code=21..23(sigma 0.641) | row idd, missed: 286.68 uA (at most 200) at ff_hot_passives_high |
| ff_hot_passives_high | codestep | clamp_gate_pct=0.0043277, settle_up_us=0.66111, settle_down_us=2.3276, settle_trim_us=0.73152, settle_plus_us=0, settle_back_us=0, settle_minus_us=0, settle_return_us=0, code=22 | none |
| ff_hot_passives_high | loops | pm_deg=72.81, loop_gm_ua_mv=0.23303, code=22, pm_a_code0_deg=73.675, ugf_a_code0_mhz=3.9981, gain_a_code0_db=51.034, loop_gm_a_code0_ua_mv=0.24417, pm_b_code0_deg=85.497, ugf_b_code0_mhz=1.5433, gain_b_code0_db=57.785, loop_gm_b_code0_ua_mv=0.08139, pm_a_code31_deg=72.81, ugf_a_code31_mhz=13.037, gain_a_code31_db=48.132, loop_gm_a_code31_ua_mv=0.86398, pm_b_code31_deg=85.39, ugf_b_code31_mhz=5.2606, gain_b_code31_db=57.153, loop_gm_b_code31_ua_mv=0.288, loop_gm_a_ua_mv=0.69908, zero_a_khz=86.382, loop_gm_b_ua_mv=0.23303, zero_b_khz=86.468 | none |
| ff_hot_passives_high | pd | ipd_na=158.24, iref_na=0.92486, ipd_total_na=159.16 | none |
| ff_hot_passives_high | noise | vn_uv=252.66, code=22, share_pairs_pct=3.5968, share_degeneration_pct=5.4039, share_tails_pct=61.807, share_loads_pct=28.82, share_sense_pct=0.062987, share_cmfb_pct=0.00077935, share_bias_pct=7.8476e-05, share_source_pct=0.30828, share_other_pct=2.7642e-05 | row noise, missed: 252.662 uVrms (at most 250) at ff_hot_passives_high |
| ff_hot_passives_high | model | f3db_err_pct=0.40268, f3db_mhz=0.99859, f3db_transistors_mhz=0.99458, ripple_db=0.55017, ripple_transistors_db=0.5506, hd3_dbc=-91.498, im3_dbc=-64.629, vn_uv=252.57, gm_us=20.511, loss_a_pct=7.2385, loss_b_pct=3.5344, ca_pf=3.5805, cb_pf=3.9245, ca_gap_pct=-0.42776, cb_gap_pct=-0.33369, idd_ua=286.72, code=22 | none |
| ff_cold --at code=0 | hd3 | hd3_dbc=-48.133, code=0 | none |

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
