# Crossings of the specification's ranges

This file is written by scripts/crossings.py (`make crossings`) and is not edited by hand. Each bench ran once, with
the core, bias and tune extracted from their layouts, at each crossing of process, supply, temperature and passives
that the specification's ranges allow and that the five sign-off corners leave out. psrr ran with its 20 mismatch
samples. The last column copies what `signoff sim` said of each row of signoff/biquad.toml that was not met there.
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
| ss_cold_high_supply | response | f3db_mhz=1.0082, ripple_db=0.57344, gain_db=-0.19475, dev_db=0.17241, code=12 | none |
| ss_cold_high_supply --samples 20 | psrr | psrr_db=53.168..63.457(sigma 3.29), psrr_1meg_db=53.873..64.204(sigma 3.3), code=9..14(sigma 1.06) | none |
| ss_cold_high_supply | hd3 | hd3_dbc=-57.025, code=12 | none |
| ss_cold_high_supply | wakeup | settle_us=2.3216, cm_err_mv=4.7624, excursion_mv=39.26, release_us=0.81237, idd_ua=160.65, code=12 | row wake_cm_mismatch, missed: 11.9988 mV (at most 10) at ss_cold_high_supply sample 1; 20 values from 2.2041 to 11.999, 5 outside |
| ss_cold_high_supply | loops | pm_deg=72.858, pm_a_code0_deg=72.858, ugf_a_code0_mhz=5.2236, gain_a_code0_db=37.113, pm_b_code0_deg=82.927, ugf_b_code0_mhz=2.0559, gain_b_code0_db=46.091, pm_a_code31_deg=72.872, ugf_a_code31_mhz=16.268, gain_a_code31_db=32.905, pm_b_code31_deg=85.079, ugf_b_code31_mhz=6.7747, gain_b_code31_db=45.598 | none |
| ss_cold_high_supply | pd | ipd_na=0.2287, iref_na=0.0040772, ipd_total_na=0.23278 | none |
| ss_cold_high_supply | noise | vn_uv=191.46, code=12, share_pairs_pct=3.9092, share_degeneration_pct=6.2395, share_tails_pct=58.493, share_loads_pct=30.896, share_sense_pct=0.082725, share_cmfb_pct=0.00012589, share_bias_pct=8.157e-05, share_source_pct=0.37936, share_other_pct=2.64e-05 | none |
| ss_cold_high_supply | model | f3db_err_pct=0.28689, f3db_mhz=1.0111, f3db_transistors_mhz=1.0082, ripple_db=0.57266, ripple_transistors_db=0.57344, hd3_dbc=-56.504, im3_dbc=-50.3, vn_uv=191.41, gm_us=20.96, loss_a_pct=6.296, loss_b_pct=3.4693, ca_pf=3.5769, cb_pf=3.9193, ca_gap_pct=-0.31798, cb_gap_pct=-0.24375, idd_ua=160.67, code=12 | none |
| ff_hot_low_supply | response | f3db_mhz=1.0021, ripple_db=0.41413, gain_db=-0.45925, dev_db=0.1209, code=13 | none |
| ff_hot_low_supply --samples 20 | psrr | psrr_db=52.734..62.017(sigma 3.09), psrr_1meg_db=53.325..63.205(sigma 3.1), code=11..15(sigma 0.795) | none |
| ff_hot_low_supply | hd3 | hd3_dbc=-79.113, code=13 | none |
| ff_hot_low_supply | wakeup | settle_us=2.1514, cm_err_mv=0.83184, excursion_mv=37.703, release_us=0.7349, idd_ua=168.75, code=13 | row wake_cm_mismatch, missed: 17.8972 mV (at most 10) at ff_hot_low_supply sample 1; 20 values from 0.028073 to 17.897, 3 outside |
| ff_hot_low_supply | loops | pm_deg=70.505, pm_a_code0_deg=70.505, ugf_a_code0_mhz=5.0426, gain_a_code0_db=35.562, pm_b_code0_deg=80.99, ugf_b_code0_mhz=1.7079, gain_b_code0_db=41.215, pm_a_code31_deg=71.026, ugf_a_code31_mhz=15.648, gain_a_code31_db=32.212, pm_b_code31_deg=83.97, ugf_b_code31_mhz=5.4661, gain_b_code31_db=39.201 | none |
| ff_hot_low_supply | pd | ipd_na=79.363, iref_na=0.64806, ipd_total_na=80.011 | none |
| ff_hot_low_supply | noise | vn_uv=264.84, code=13, share_pairs_pct=3.8016, share_degeneration_pct=6.0908, share_tails_pct=60.096, share_loads_pct=29.615, share_sense_pct=0.11603, share_cmfb_pct=0.00014942, share_bias_pct=0.00010759, share_source_pct=0.28037, share_other_pct=3.4403e-05 | row noise, missed: 264.837 uVrms (at most 250) at ff_hot_low_supply |
| ff_hot_low_supply | model | f3db_err_pct=0.35074, f3db_mhz=1.0056, f3db_transistors_mhz=1.0021, ripple_db=0.41201, ripple_transistors_db=0.41413, hd3_dbc=-79.037, im3_dbc=-60.222, vn_uv=264.76, gm_us=16.619, loss_a_pct=9.0762, loss_b_pct=4.7984, ca_pf=2.8355, cb_pf=3.2074, ca_gap_pct=-0.42307, cb_gap_pct=-0.29938, idd_ua=168.76, code=13 | row loss_a, missed: 9.07617 % (at most 8) at ff_hot_low_supply |
| ff_cold_low_supply | response | f3db_mhz=1.0213, ripple_db=0.44902, gain_db=-0.50094, dev_db=0.42178, code=5 | none |
| ff_cold_low_supply --samples 20 | psrr | psrr_db=50.166..59.466(sigma 3.1), psrr_1meg_db=50.361..62.219(sigma 3.26), code=2..6(sigma 0.94) | none |
| ff_cold_low_supply | hd3 | hd3_dbc=-54.022, code=5 | none |
| ff_cold_low_supply | wakeup | settle_us=2.4725, cm_err_mv=2.4021, excursion_mv=28.954, release_us=1.052, idd_ua=107.39, code=5 | row wake_cm_mismatch, missed: 22.0953 mV (at most 10) at ff_cold_low_supply sample 1; 20 values from 0.01097 to 22.095, 4 outside |
| ff_cold_low_supply | loops | pm_deg=70.511, pm_a_code0_deg=70.949, ugf_a_code0_mhz=6.0491, gain_a_code0_db=36.171, pm_b_code0_deg=81.368, ugf_b_code0_mhz=2.036, gain_b_code0_db=42.987, pm_a_code31_deg=70.511, ugf_a_code31_mhz=18.269, gain_a_code31_db=33.496, pm_b_code31_deg=83.959, ugf_b_code31_mhz=6.3542, gain_b_code31_db=41.184 | none |
| ff_cold_low_supply | pd | ipd_na=0.45532, iref_na=0.0046797, ipd_total_na=0.46 | none |
| ff_cold_low_supply | noise | vn_uv=197.06, code=5, share_pairs_pct=4.5045, share_degeneration_pct=7.3217, share_tails_pct=55.072, share_loads_pct=32.592, share_sense_pct=0.15183, share_cmfb_pct=0.00021866, share_bias_pct=0.0001624, share_source_pct=0.35778, share_other_pct=5.5298e-05 | none |
| ff_cold_low_supply | model | f3db_err_pct=0.35562, f3db_mhz=1.0249, f3db_transistors_mhz=1.0213, ripple_db=0.44697, ripple_transistors_db=0.44902, hd3_dbc=-54.038, im3_dbc=-46.285, vn_uv=197.01, gm_us=16.775, loss_a_pct=8.5722, loss_b_pct=4.626, ca_pf=2.8359, cb_pf=3.2077, ca_gap_pct=-0.41562, cb_gap_pct=-0.30023, idd_ua=107.38, code=5 | row loss_a, missed: 8.57223 % (at most 8) at ff_cold_low_supply |
| ss_cold_passives_low | response | f3db_mhz=0.98486, ripple_db=0.43397, gain_db=-0.5147, dev_db=0.25107, code=5 | none |
| ss_cold_passives_low --samples 20 | psrr | psrr_db=50.282..59.812(sigma 3.12), psrr_1meg_db=50.545..62.164(sigma 3.26), code=3..7(sigma 0.94) | none |
| ss_cold_passives_low | hd3 | hd3_dbc=-53.733, code=5 | none |
| ss_cold_passives_low | wakeup | settle_us=2.5592, cm_err_mv=2.1634, excursion_mv=31.597, release_us=1.1105, idd_ua=106.13, code=5 | row wake_cm_mismatch, missed: 21.4379 mV (at most 10) at ss_cold_passives_low sample 1; 20 values from 0.11975 to 21.438, 3 outside |
| ss_cold_passives_low | loops | pm_deg=70.778, pm_a_code0_deg=70.778, ugf_a_code0_mhz=5.8187, gain_a_code0_db=35.886, pm_b_code0_deg=80.848, ugf_b_code0_mhz=1.9953, gain_b_code0_db=43.262, pm_a_code31_deg=73.257, ugf_a_code31_mhz=16.679, gain_a_code31_db=31.403, pm_b_code31_deg=83.932, ugf_b_code31_mhz=6.1344, gain_b_code31_db=41.689 | none |
| ss_cold_passives_low | pd | ipd_na=0.16124, iref_na=0.0033167, ipd_total_na=0.16456 | none |
| ss_cold_passives_low | noise | vn_uv=202.49, code=5, share_pairs_pct=4.4167, share_degeneration_pct=7.2361, share_tails_pct=55.233, share_loads_pct=32.609, share_sense_pct=0.16593, share_cmfb_pct=0.00021902, share_bias_pct=0.0001669, share_source_pct=0.33899, share_other_pct=5.5484e-05 | none |
| ss_cold_passives_low | model | f3db_err_pct=0.3437, f3db_mhz=0.98825, f3db_transistors_mhz=0.98486, ripple_db=0.43166, ripple_transistors_db=0.43397, hd3_dbc=-53.656, im3_dbc=-46.325, vn_uv=202.43, gm_us=16.217, loss_a_pct=8.7218, loss_b_pct=4.8886, ca_pf=2.8387, cb_pf=3.2091, ca_gap_pct=-0.41725, cb_gap_pct=-0.29999, idd_ua=106.13, code=5 | row loss_a, missed: 8.72178 % (at most 8) at ss_cold_passives_low |
| ss_hot_passives_low | response | f3db_mhz=0.98919, ripple_db=0.39733, gain_db=-0.46279, dev_db=0.23024, code=14 | none |
| ss_hot_passives_low --samples 20 | psrr | psrr_db=52.774..62.166(sigma 3.08), psrr_1meg_db=53.432..63.342(sigma 3.1), code=12..16(sigma 0.945) | none |
| ss_hot_passives_low | hd3 | hd3_dbc=-82.305, code=14 | none |
| ss_hot_passives_low | wakeup | settle_us=2.1385, cm_err_mv=0.12348, excursion_mv=40.211, release_us=0.74516, idd_ua=174.19, code=14 | row wake_cm_mismatch, missed: 16.8561 mV (at most 10) at ss_hot_passives_low sample 1; 20 values from 0.57544 to 16.856, 2 outside |
| ss_hot_passives_low | loops | pm_deg=70.243, pm_a_code0_deg=70.243, ugf_a_code0_mhz=4.8784, gain_a_code0_db=35.336, pm_b_code0_deg=80.455, ugf_b_code0_mhz=1.6789, gain_b_code0_db=41.452, pm_a_code31_deg=73.6, ugf_a_code31_mhz=14.384, gain_a_code31_db=30.064, pm_b_code31_deg=83.867, ugf_b_code31_mhz=5.2989, gain_b_code31_db=39.719 | none |
| ss_hot_passives_low | pd | ipd_na=3.0913, iref_na=0.098913, ipd_total_na=3.1902 | none |
| ss_hot_passives_low | noise | vn_uv=270.12, code=14, share_pairs_pct=3.7114, share_degeneration_pct=5.9108, share_tails_pct=60.456, share_loads_pct=29.53, share_sense_pct=0.12179, share_cmfb_pct=0.0001423, share_bias_pct=0.00010177, share_source_pct=0.2695, share_other_pct=3.2314e-05 | row noise, missed: 270.125 uVrms (at most 250) at ss_hot_passives_low |
| ss_hot_passives_low | model | f3db_err_pct=0.34833, f3db_mhz=0.99264, f3db_transistors_mhz=0.98919, ripple_db=0.39501, ripple_transistors_db=0.39732, hd3_dbc=-88.031, im3_dbc=-61.583, vn_uv=270.04, gm_us=16.475, loss_a_pct=9.175, loss_b_pct=4.9939, ca_pf=2.8383, cb_pf=3.2088, ca_gap_pct=-0.42186, cb_gap_pct=-0.29907, idd_ua=174.2, code=14 | row loss_a, missed: 9.17503 % (at most 8) at ss_hot_passives_low |
| ff_cold_passives_high | response | f3db_mhz=0.98901, ripple_db=0.58276, gain_db=-0.18444, dev_db=0.25567, code=10 | none |
| ff_cold_passives_high --samples 20 | psrr | psrr_db=53.033..63.157(sigma 3.24), psrr_1meg_db=53.693..64.034(sigma 3.28), code=8..12(sigma 0.945) | none |
| ff_cold_passives_high | hd3 | hd3_dbc=-56.147, code=10 | none |
| ff_cold_passives_high | wakeup | settle_us=2.3754, cm_err_mv=4.5643, excursion_mv=35.303, release_us=0.83204, idd_ua=147.85, code=10 | row wake_cm_mismatch, missed: 12.6183 mV (at most 10) at ff_cold_passives_high sample 1; 20 values from 2.1916 to 12.618, 4 outside |
| ff_cold_passives_high | loops | pm_deg=70.49, pm_a_code0_deg=72.941, ugf_a_code0_mhz=5.4377, gain_a_code0_db=37.44, pm_b_code0_deg=83.296, ugf_b_code0_mhz=2.1101, gain_b_code0_db=45.776, pm_a_code31_deg=70.49, ugf_a_code31_mhz=17.657, gain_a_code31_db=35.182, pm_b_code31_deg=85.011, ugf_b_code31_mhz=7.0224, gain_b_code31_db=44.92 | none |
| ff_cold_passives_high | pd | ipd_na=1.0573, iref_na=0.0062431, ipd_total_na=1.0636 | none |
| ff_cold_passives_high | noise | vn_uv=189.07, code=10, share_pairs_pct=4.0464, share_degeneration_pct=6.5064, share_tails_pct=57.752, share_loads_pct=31.223, share_sense_pct=0.083021, share_cmfb_pct=0.00013884, share_bias_pct=9.4202e-05, share_source_pct=0.38915, share_other_pct=3.0214e-05 | none |
| ff_cold_passives_high | model | f3db_err_pct=0.29337, f3db_mhz=0.99191, f3db_transistors_mhz=0.98901, ripple_db=0.58186, ripple_transistors_db=0.58276, hd3_dbc=-55.719, im3_dbc=-48.77, vn_uv=189.02, gm_us=20.535, loss_a_pct=6.2718, loss_b_pct=3.4121, ca_pf=3.5737, cb_pf=3.9178, ca_gap_pct=-0.32665, cb_gap_pct=-0.24392, idd_ua=147.85, code=10 | none |
| ff_hot_passives_high | response | f3db_mhz=1.0046, ripple_db=0.54794, gain_db=-0.22068, dev_db=0.10413, code=23 | none |
| ff_hot_passives_high --samples 20 | psrr | psrr_db=55.534..66.05(sigma 3.25), psrr_1meg_db=56.215..66.105(sigma 3.27), code=20..25(sigma 1.06) | none |
| ff_hot_passives_high | hd3 | hd3_dbc=-85.393, code=23 | none |
| ff_hot_passives_high | wakeup | settle_us=2.0566, cm_err_mv=6.0376, excursion_mv=53.589, release_us=0.55616, idd_ua=247.94, code=23 | row idd, missed: 247.937 uA (at most 200) at ff_hot_passives_high<br>row wake_cm_mismatch, missed: 12.264 mV (at most 10) at ff_hot_passives_high sample 7; 20 values from 0.66144 to 12.264, 4 outside |
| ff_hot_passives_high | loops | pm_deg=71.716, pm_a_code0_deg=72.866, ugf_a_code0_mhz=4.4944, gain_a_code0_db=37.086, pm_b_code0_deg=82.977, ugf_b_code0_mhz=1.7457, gain_b_code0_db=44.232, pm_a_code31_deg=71.716, ugf_a_code31_mhz=14.781, gain_a_code31_db=34.04, pm_b_code31_deg=85.057, ugf_b_code31_mhz=5.8876, gain_b_code31_db=43.209 | none |
| ff_hot_passives_high | pd | ipd_na=157.7, iref_na=0.92486, ipd_total_na=158.63 | none |
| ff_hot_passives_high | noise | vn_uv=252.14, code=23, share_pairs_pct=3.5187, share_degeneration_pct=5.3036, share_tails_pct=62.132, share_loads_pct=28.675, share_sense_pct=0.060837, share_cmfb_pct=9.0324e-05, share_bias_pct=5.7031e-05, share_source_pct=0.30949, share_other_pct=1.776e-05 | row noise, missed: 252.142 uVrms (at most 250) at ff_hot_passives_high |
| ff_hot_passives_high | model | f3db_err_pct=0.28538, f3db_mhz=1.0074, f3db_transistors_mhz=1.0046, ripple_db=0.54755, ripple_transistors_db=0.54794, hd3_dbc=-91.453, im3_dbc=-65.385, vn_uv=252.08, gm_us=20.852, loss_a_pct=6.9582, loss_b_pct=3.5332, ca_pf=3.5737, cb_pf=3.9175, ca_gap_pct=-0.31754, cb_gap_pct=-0.24401, idd_ua=247.95, code=23 | none |
| ff_cold --at code=0 | hd3 | hd3_dbc=-48.193, code=0 | none |

The runs were made one at a time by these commands, from the project's root:

```
signoff sim build/crossings.toml response --corner ss_cold_high_supply --out build/crossings/response.ss_cold_high_supply
signoff sim build/crossings.toml psrr --corner ss_cold_high_supply --samples 20 --out build/crossings/psrr.ss_cold_high_supply20
signoff sim build/crossings.toml hd3 --corner ss_cold_high_supply --out build/crossings/hd3.ss_cold_high_supply
signoff sim build/crossings.toml wakeup --corner ss_cold_high_supply --out build/crossings/wakeup.ss_cold_high_supply
signoff sim build/crossings.toml loops --corner ss_cold_high_supply --out build/crossings/loops.ss_cold_high_supply
signoff sim build/crossings.toml pd --corner ss_cold_high_supply --out build/crossings/pd.ss_cold_high_supply
signoff sim build/crossings.toml noise --corner ss_cold_high_supply --out build/crossings/noise.ss_cold_high_supply
signoff sim build/crossings.toml model --corner ss_cold_high_supply --out build/crossings/model.ss_cold_high_supply
signoff sim build/crossings.toml response --corner ff_hot_low_supply --out build/crossings/response.ff_hot_low_supply
signoff sim build/crossings.toml psrr --corner ff_hot_low_supply --samples 20 --out build/crossings/psrr.ff_hot_low_supply20
signoff sim build/crossings.toml hd3 --corner ff_hot_low_supply --out build/crossings/hd3.ff_hot_low_supply
signoff sim build/crossings.toml wakeup --corner ff_hot_low_supply --out build/crossings/wakeup.ff_hot_low_supply
signoff sim build/crossings.toml loops --corner ff_hot_low_supply --out build/crossings/loops.ff_hot_low_supply
signoff sim build/crossings.toml pd --corner ff_hot_low_supply --out build/crossings/pd.ff_hot_low_supply
signoff sim build/crossings.toml noise --corner ff_hot_low_supply --out build/crossings/noise.ff_hot_low_supply
signoff sim build/crossings.toml model --corner ff_hot_low_supply --out build/crossings/model.ff_hot_low_supply
signoff sim build/crossings.toml response --corner ff_cold_low_supply --out build/crossings/response.ff_cold_low_supply
signoff sim build/crossings.toml psrr --corner ff_cold_low_supply --samples 20 --out build/crossings/psrr.ff_cold_low_supply20
signoff sim build/crossings.toml hd3 --corner ff_cold_low_supply --out build/crossings/hd3.ff_cold_low_supply
signoff sim build/crossings.toml wakeup --corner ff_cold_low_supply --out build/crossings/wakeup.ff_cold_low_supply
signoff sim build/crossings.toml loops --corner ff_cold_low_supply --out build/crossings/loops.ff_cold_low_supply
signoff sim build/crossings.toml pd --corner ff_cold_low_supply --out build/crossings/pd.ff_cold_low_supply
signoff sim build/crossings.toml noise --corner ff_cold_low_supply --out build/crossings/noise.ff_cold_low_supply
signoff sim build/crossings.toml model --corner ff_cold_low_supply --out build/crossings/model.ff_cold_low_supply
signoff sim build/crossings.toml response --corner ss_cold_passives_low --out build/crossings/response.ss_cold_passives_low
signoff sim build/crossings.toml psrr --corner ss_cold_passives_low --samples 20 --out build/crossings/psrr.ss_cold_passives_low20
signoff sim build/crossings.toml hd3 --corner ss_cold_passives_low --out build/crossings/hd3.ss_cold_passives_low
signoff sim build/crossings.toml wakeup --corner ss_cold_passives_low --out build/crossings/wakeup.ss_cold_passives_low
signoff sim build/crossings.toml loops --corner ss_cold_passives_low --out build/crossings/loops.ss_cold_passives_low
signoff sim build/crossings.toml pd --corner ss_cold_passives_low --out build/crossings/pd.ss_cold_passives_low
signoff sim build/crossings.toml noise --corner ss_cold_passives_low --out build/crossings/noise.ss_cold_passives_low
signoff sim build/crossings.toml model --corner ss_cold_passives_low --out build/crossings/model.ss_cold_passives_low
signoff sim build/crossings.toml response --corner ss_hot_passives_low --out build/crossings/response.ss_hot_passives_low
signoff sim build/crossings.toml psrr --corner ss_hot_passives_low --samples 20 --out build/crossings/psrr.ss_hot_passives_low20
signoff sim build/crossings.toml hd3 --corner ss_hot_passives_low --out build/crossings/hd3.ss_hot_passives_low
signoff sim build/crossings.toml wakeup --corner ss_hot_passives_low --out build/crossings/wakeup.ss_hot_passives_low
signoff sim build/crossings.toml loops --corner ss_hot_passives_low --out build/crossings/loops.ss_hot_passives_low
signoff sim build/crossings.toml pd --corner ss_hot_passives_low --out build/crossings/pd.ss_hot_passives_low
signoff sim build/crossings.toml noise --corner ss_hot_passives_low --out build/crossings/noise.ss_hot_passives_low
signoff sim build/crossings.toml model --corner ss_hot_passives_low --out build/crossings/model.ss_hot_passives_low
signoff sim build/crossings.toml response --corner ff_cold_passives_high --out build/crossings/response.ff_cold_passives_high
signoff sim build/crossings.toml psrr --corner ff_cold_passives_high --samples 20 --out build/crossings/psrr.ff_cold_passives_high20
signoff sim build/crossings.toml hd3 --corner ff_cold_passives_high --out build/crossings/hd3.ff_cold_passives_high
signoff sim build/crossings.toml wakeup --corner ff_cold_passives_high --out build/crossings/wakeup.ff_cold_passives_high
signoff sim build/crossings.toml loops --corner ff_cold_passives_high --out build/crossings/loops.ff_cold_passives_high
signoff sim build/crossings.toml pd --corner ff_cold_passives_high --out build/crossings/pd.ff_cold_passives_high
signoff sim build/crossings.toml noise --corner ff_cold_passives_high --out build/crossings/noise.ff_cold_passives_high
signoff sim build/crossings.toml model --corner ff_cold_passives_high --out build/crossings/model.ff_cold_passives_high
signoff sim build/crossings.toml response --corner ff_hot_passives_high --out build/crossings/response.ff_hot_passives_high
signoff sim build/crossings.toml psrr --corner ff_hot_passives_high --samples 20 --out build/crossings/psrr.ff_hot_passives_high20
signoff sim build/crossings.toml hd3 --corner ff_hot_passives_high --out build/crossings/hd3.ff_hot_passives_high
signoff sim build/crossings.toml wakeup --corner ff_hot_passives_high --out build/crossings/wakeup.ff_hot_passives_high
signoff sim build/crossings.toml loops --corner ff_hot_passives_high --out build/crossings/loops.ff_hot_passives_high
signoff sim build/crossings.toml pd --corner ff_hot_passives_high --out build/crossings/pd.ff_hot_passives_high
signoff sim build/crossings.toml noise --corner ff_hot_passives_high --out build/crossings/noise.ff_hot_passives_high
signoff sim build/crossings.toml model --corner ff_hot_passives_high --out build/crossings/model.ff_hot_passives_high
signoff sim build/crossings.toml hd3 --corner ff_cold --at code=0 --out build/crossings/hd3.ff_coldcode=0
```
