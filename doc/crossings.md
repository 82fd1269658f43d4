# Crossing corners

Written by `make crossings`: every corner bench at the six crossings that CI leaves out, with mongmrc_ota simulated from its extracted layout and the other cells from their schematics. Each line is one bench at one crossing, as signoff sim printed it. A failed run is recorded as it failed.

```
trim ff_hot_1v62: f3db_mhz=1.0109, peaking_db=0.053689, atten_4mhz_db=44.775, gain_700k_db=-0.087442, code_c1=11, code_cc=3, f3db_untrimmed_mhz=1.0106, f3db_lowest_mhz=0.91717, f3db_highest_mhz=1.4382
row f3db_trimmed, met on the schematic: 1.01094 MHz (at least 0.95, at most 1.05) at ff_hot_1v62
row peaking_trimmed, met on the schematic: 0.0536886 dB (at most 0.5) at ff_hot_1v62
row stopband_trimmed, met on the schematic: 44.7747 dB (at least 40) at ff_hot_1v62
row f3db_untrimmed, met on the schematic: 1.01062 MHz (at least 0.95, at most 1.05) at ff_hot_1v62
row trim_code_c1, met on the schematic: 11 (at least 0, at most 15) at ff_hot_1v62
row trim_code_cc, met on the schematic: 3 (at least 0, at most 7) at ff_hot_1v62
row trim_gain_700k, met on the schematic: -0.0874423 dB (at least -0.49, at most 0.01) at ff_hot_1v62
row trim_reach_low, met on the schematic: 0.917171 MHz (at most 0.97) at ff_hot_1v62
row trim_reach_high, met on the schematic: 1.43824 MHz (at least 1.03) at ff_hot_1v62
trim ss_cold_1v98: f3db_mhz=0.96427, peaking_db=0.0053949, atten_4mhz_db=49.785, gain_700k_db=-0.303, code_c1=3, code_cc=3, f3db_untrimmed_mhz=0.94795, f3db_lowest_mhz=0.87663, f3db_highest_mhz=1.0698
row f3db_trimmed, met on the schematic: 0.964267 MHz (at least 0.95, at most 1.05) at ss_cold_1v98
row peaking_trimmed, met on the schematic: 0.00539491 dB (at most 0.5) at ss_cold_1v98
row stopband_trimmed, met on the schematic: 49.7848 dB (at least 40) at ss_cold_1v98
row f3db_untrimmed, missed on the schematic: 0.947949 MHz (at least 0.95, at most 1.05) at ss_cold_1v98
row trim_code_c1, met on the schematic: 3 (at least 0, at most 15) at ss_cold_1v98
row trim_code_cc, met on the schematic: 3 (at least 0, at most 7) at ss_cold_1v98
row trim_gain_700k, met on the schematic: -0.303 dB (at least -0.49, at most 0.01) at ss_cold_1v98
row trim_reach_low, met on the schematic: 0.876629 MHz (at most 0.97) at ss_cold_1v98
row trim_reach_high, met on the schematic: 1.0698 MHz (at least 1.03) at ss_cold_1v98
trim ss_cold_rc_low: f3db_mhz=1.0028, peaking_db=0.14181, atten_4mhz_db=47.232, gain_700k_db=-0.018107, code_c1=15, code_cc=5, f3db_untrimmed_mhz=1.2051, f3db_lowest_mhz=1.0028, f3db_highest_mhz=1.7379
row f3db_trimmed, met on the schematic: 1.00284 MHz (at least 0.95, at most 1.05) at ss_cold_rc_low
row peaking_trimmed, met on the schematic: 0.141807 dB (at most 0.5) at ss_cold_rc_low
row stopband_trimmed, met on the schematic: 47.2317 dB (at least 40) at ss_cold_rc_low
row f3db_untrimmed, missed on the schematic: 1.20508 MHz (at least 0.95, at most 1.05) at ss_cold_rc_low
row trim_code_c1, met on the schematic: 15 (at least 0, at most 15) at ss_cold_rc_low
row trim_code_cc, met on the schematic: 5 (at least 0, at most 7) at ss_cold_rc_low
row trim_gain_700k, met on the schematic: -0.0181069 dB (at least -0.49, at most 0.01) at ss_cold_rc_low
row trim_reach_low, missed on the schematic: 1.00284 MHz (at most 0.97) at ss_cold_rc_low
row trim_reach_high, met on the schematic: 1.73791 MHz (at least 1.03) at ss_cold_rc_low
trim ff_hot_rc_high: f3db_mhz=0.96828, peaking_db=0.0049898, atten_4mhz_db=47.983, gain_700k_db=-0.28193, code_c1=1, code_cc=1, f3db_untrimmed_mhz=0.77525, f3db_lowest_mhz=0.96488, f3db_highest_mhz=0.96828
row f3db_trimmed, met on the schematic: 0.968276 MHz (at least 0.95, at most 1.05) at ff_hot_rc_high
row peaking_trimmed, met on the schematic: 0.00498979 dB (at most 0.5) at ff_hot_rc_high
row stopband_trimmed, met on the schematic: 47.9832 dB (at least 40) at ff_hot_rc_high
row f3db_untrimmed, missed on the schematic: 0.775246 MHz (at least 0.95, at most 1.05) at ff_hot_rc_high
row trim_code_c1, met on the schematic: 1 (at least 0, at most 15) at ff_hot_rc_high
row trim_code_cc, met on the schematic: 1 (at least 0, at most 7) at ff_hot_rc_high
row trim_gain_700k, met on the schematic: -0.281931 dB (at least -0.49, at most 0.01) at ff_hot_rc_high
row trim_reach_low, met on the schematic: 0.964882 MHz (at most 0.97) at ff_hot_rc_high
row trim_reach_high, missed on the schematic: 0.968276 MHz (at least 1.03) at ff_hot_rc_high
trim ss_hot_rc_typical: f3db_mhz=1.046, peaking_db=0, atten_4mhz_db=45.229, gain_700k_db=-0.17299, code_c1=4, code_cc=1, f3db_untrimmed_mhz=0.84061, f3db_lowest_mhz=0.92748, f3db_highest_mhz=1.1959
row f3db_trimmed, met on the schematic: 1.04598 MHz (at least 0.95, at most 1.05) at ss_hot_rc_typical
row peaking_trimmed, met on the schematic: 0 dB (at most 0.5) at ss_hot_rc_typical
row stopband_trimmed, met on the schematic: 45.2288 dB (at least 40) at ss_hot_rc_typical
row f3db_untrimmed, missed on the schematic: 0.84061 MHz (at least 0.95, at most 1.05) at ss_hot_rc_typical
row trim_code_c1, met on the schematic: 4 (at least 0, at most 15) at ss_hot_rc_typical
row trim_code_cc, met on the schematic: 1 (at least 0, at most 7) at ss_hot_rc_typical
row trim_gain_700k, met on the schematic: -0.172987 dB (at least -0.49, at most 0.01) at ss_hot_rc_typical
row trim_reach_low, met on the schematic: 0.927477 MHz (at most 0.97) at ss_hot_rc_typical
row trim_reach_high, met on the schematic: 1.19586 MHz (at least 1.03) at ss_hot_rc_typical
trim ff_cold_rc_typical: f3db_mhz=0.96326, peaking_db=0, atten_4mhz_db=48.202, gain_700k_db=-0.33299, code_c1=7, code_cc=5, f3db_untrimmed_mhz=1.1322, f3db_lowest_mhz=0.88769, f3db_highest_mhz=1.2769
row f3db_trimmed, met on the schematic: 0.963257 MHz (at least 0.95, at most 1.05) at ff_cold_rc_typical
row peaking_trimmed, met on the schematic: 0 dB (at most 0.5) at ff_cold_rc_typical
row stopband_trimmed, met on the schematic: 48.202 dB (at least 40) at ff_cold_rc_typical
row f3db_untrimmed, missed on the schematic: 1.13219 MHz (at least 0.95, at most 1.05) at ff_cold_rc_typical
row trim_code_c1, met on the schematic: 7 (at least 0, at most 15) at ff_cold_rc_typical
row trim_code_cc, met on the schematic: 5 (at least 0, at most 7) at ff_cold_rc_typical
row trim_gain_700k, met on the schematic: -0.332986 dB (at least -0.49, at most 0.01) at ff_cold_rc_typical
row trim_reach_low, met on the schematic: 0.887686 MHz (at most 0.97) at ff_cold_rc_typical
row trim_reach_high, met on the schematic: 1.27685 MHz (at least 1.03) at ff_cold_rc_typical
noise ff_hot_1v62: irn_uvrms=54.243, en_nv=13.268, en1_nv=12.882, en2_nv=13.268
row noise, met on the schematic: 54.2429 uVrms (at most 60) at ff_hot_1v62
noise ss_cold_1v98: irn_uvrms=44.758, en_nv=9.3996, en1_nv=9.1624, en2_nv=9.3996
row noise, met on the schematic: 44.7575 uVrms (at most 60) at ss_cold_1v98
noise ss_cold_rc_low: irn_uvrms=42.209, en_nv=9.712, en1_nv=9.4686, en2_nv=9.712
row noise, met on the schematic: 42.2095 uVrms (at most 60) at ss_cold_rc_low
noise ff_hot_rc_high: irn_uvrms=57.992, en_nv=13.025, en1_nv=12.616, en2_nv=13.025
row noise, met on the schematic: 57.9919 uVrms (at most 60) at ff_hot_rc_high
noise ss_hot_rc_typical: irn_uvrms=54.76, en_nv=13.315, en1_nv=12.961, en2_nv=13.315
row noise, met on the schematic: 54.7597 uVrms (at most 60) at ss_hot_rc_typical
noise ff_cold_rc_typical: irn_uvrms=44.029, en_nv=9.3761, en1_nv=9.109, en2_nv=9.3761
row noise, met on the schematic: 44.0286 uVrms (at most 60) at ff_cold_rc_typical
hd3 ff_hot_1v62: hd3_dbc=-62.996
row hd3, met on the schematic: -62.9961 dBc (at most -50) at ff_hot_1v62
row hd3_stretch, met on the schematic: -62.9961 dBc (at most -60) at ff_hot_1v62
hd3 ss_cold_1v98: hd3_dbc=-67.687
row hd3, met on the schematic: -67.6873 dBc (at most -50) at ss_cold_1v98
row hd3_stretch, met on the schematic: -67.6873 dBc (at most -60) at ss_cold_1v98
hd3 ss_cold_rc_low: hd3_dbc=-64.49
row hd3, met on the schematic: -64.49 dBc (at most -50) at ss_cold_rc_low
row hd3_stretch, met on the schematic: -64.49 dBc (at most -60) at ss_cold_rc_low
hd3 ff_hot_rc_high: hd3_dbc=-65.543
row hd3, met on the schematic: -65.5429 dBc (at most -50) at ff_hot_rc_high
row hd3_stretch, met on the schematic: -65.5429 dBc (at most -60) at ff_hot_rc_high
hd3 ss_hot_rc_typical: hd3_dbc=-68.864
row hd3, met on the schematic: -68.8635 dBc (at most -50) at ss_hot_rc_typical
row hd3_stretch, met on the schematic: -68.8635 dBc (at most -60) at ss_hot_rc_typical
hd3 ff_cold_rc_typical: hd3_dbc=-65.649
row hd3, met on the schematic: -65.6493 dBc (at most -50) at ff_cold_rc_typical
row hd3_stretch, met on the schematic: -65.6493 dBc (at most -60) at ff_cold_rc_typical
swing ff_hot_1v62: compress_700k_db=1.6146, hd3_700k_dbc=-27.61
row swing_700k, missed on the schematic: 1.61456 dB (at most 1) at ff_hot_1v62
swing ss_cold_1v98: compress_700k_db=2.5005, hd3_700k_dbc=-25.697
row swing_700k, missed on the schematic: 2.50054 dB (at most 1) at ss_cold_1v98
swing ss_cold_rc_low: compress_700k_db=2.6132, hd3_700k_dbc=-24.669
row swing_700k, missed on the schematic: 2.61325 dB (at most 1) at ss_cold_rc_low
swing ff_hot_rc_high: compress_700k_db=1.5779, hd3_700k_dbc=-29.589
row swing_700k, missed on the schematic: 1.57791 dB (at most 1) at ff_hot_rc_high
swing ss_hot_rc_typical: compress_700k_db=1.1865, hd3_700k_dbc=-29.234
row swing_700k, missed on the schematic: 1.18653 dB (at most 1) at ss_hot_rc_typical
swing ff_cold_rc_typical: compress_700k_db=2.826, hd3_700k_dbc=-24.918
row swing_700k, missed on the schematic: 2.82603 dB (at most 1) at ff_cold_rc_typical
wake ff_hot_1v62: t_wake_us=2.5586, clamp_us=1.182
row wakeup, met on the schematic: 2.55857 us (at most 5) at ff_hot_1v62
wake ss_cold_1v98: t_wake_us=2.8587, clamp_us=1.8012
row wakeup, met on the schematic: 2.85868 us (at most 5) at ss_cold_1v98
wake ss_cold_rc_low: t_wake_us=1.4438, clamp_us=1.168
row wakeup, met on the schematic: 1.44376 us (at most 5) at ss_cold_rc_low
wake ff_hot_rc_high: t_wake_us=5.6184, clamp_us=1.8785
row wakeup, missed on the schematic: 5.61844 us (at most 5) at ff_hot_rc_high
wake ss_hot_rc_typical: t_wake_us=2.6286, clamp_us=1.5115
row wakeup, met on the schematic: 2.62863 us (at most 5) at ss_hot_rc_typical
wake ff_cold_rc_typical: t_wake_us=2.7136, clamp_us=1.4636
row wakeup, met on the schematic: 2.71361 us (at most 5) at ff_cold_rc_typical
loop ff_hot_1v62: out1_cm_v=0.79862, out2_cm_v=0.79837, stage1_cm1_v=1.1313, stage1_cm2_v=1.1389, ota1_supply_ua=494.15, ota2_supply_ua=475.28, wu1_mhz=2.2701, wu2_mhz=0.92792, pm_dm_deg=72.336, pm_cm_deg=68.769, cm_inner=13.585
row ota_stability, met on the schematic: 72.3363 deg (at least 60) at ff_hot_1v62
row cmfb_stability, met on the schematic: 68.7692 deg (at least 60) at ff_hot_1v62
loop ss_cold_1v98: out1_cm_v=0.98024, out2_cm_v=0.98003, stage1_cm1_v=1.1762, stage1_cm2_v=1.1821, ota1_supply_ua=503.52, ota2_supply_ua=483.94, wu1_mhz=2.4178, wu2_mhz=0.97476, pm_dm_deg=83.747, pm_cm_deg=75.072, cm_inner=37.601
row ota_stability, met on the schematic: 83.7468 deg (at least 60) at ss_cold_1v98
row cmfb_stability, met on the schematic: 75.0721 deg (at least 60) at ss_cold_1v98
loop ss_cold_rc_low: out1_cm_v=0.79649, out2_cm_v=0.79526, stage1_cm1_v=0.81373, stage1_cm2_v=0.81962, ota1_supply_ua=483.89, ota2_supply_ua=464.8, wu1_mhz=2.871, wu2_mhz=1.1683, pm_dm_deg=76.851, pm_cm_deg=70.047, cm_inner=92.335
row ota_stability, met on the schematic: 76.8509 deg (at least 60) at ss_cold_rc_low
row cmfb_stability, met on the schematic: 70.0467 deg (at least 60) at ss_cold_rc_low
loop ff_hot_rc_high: out1_cm_v=0.98632, out2_cm_v=0.98754, stage1_cm1_v=1.4922, stage1_cm2_v=1.5, ota1_supply_ua=510.78, ota2_supply_ua=490.87, wu1_mhz=1.852, wu2_mhz=0.74691, pm_dm_deg=78.632, pm_cm_deg=75.239, cm_inner=2.6525
row ota_stability, met on the schematic: 78.6321 deg (at least 60) at ff_hot_rc_high
row cmfb_stability, met on the schematic: 75.2388 deg (at least 60) at ff_hot_rc_high
loop ss_hot_rc_typical: out1_cm_v=0.79117, out2_cm_v=0.78905, stage1_cm1_v=0.96845, stage1_cm2_v=0.97567, ota1_supply_ua=490.29, ota2_supply_ua=470.9, wu1_mhz=1.9842, wu2_mhz=0.80224, pm_dm_deg=76.939, pm_cm_deg=71.511, cm_inner=84.166
row ota_stability, met on the schematic: 76.9395 deg (at least 60) at ss_hot_rc_typical
row cmfb_stability, met on the schematic: 71.5107 deg (at least 60) at ss_hot_rc_typical
loop ff_cold_rc_typical: out1_cm_v=0.98148, out2_cm_v=0.98137, stage1_cm1_v=1.3399, stage1_cm2_v=1.3461, ota1_supply_ua=504.95, ota2_supply_ua=485.44, wu1_mhz=2.7345, wu2_mhz=1.1122, pm_dm_deg=78.416, pm_cm_deg=72.275, cm_inner=23.003
row ota_stability, met on the schematic: 78.4163 deg (at least 60) at ff_cold_rc_typical
row cmfb_stability, met on the schematic: 72.2753 deg (at least 60) at ff_cold_rc_typical
cmstep ff_hot_1v62: t_cm_us=0.65, cm_excursion_mv=6.852
row cmstep, met on the schematic: 0.65 us (at most 5) at ff_hot_1v62
cmstep ss_cold_1v98: t_cm_us=1.035, cm_excursion_mv=3.8737
row cmstep, met on the schematic: 1.035 us (at most 5) at ss_cold_1v98
cmstep ss_cold_rc_low: t_cm_us=0.67, cm_excursion_mv=6.4019
row cmstep, met on the schematic: 0.67 us (at most 5) at ss_cold_rc_low
cmstep ff_hot_rc_high: t_cm_us=1.12, cm_excursion_mv=4.7981
row cmstep, met on the schematic: 1.12 us (at most 5) at ff_hot_rc_high
cmstep ss_hot_rc_typical: t_cm_us=0.875, cm_excursion_mv=7.6298
row cmstep, met on the schematic: 0.875 us (at most 5) at ss_hot_rc_typical
cmstep ff_cold_rc_typical: t_cm_us=0.91, cm_excursion_mv=4.4597
row cmstep, met on the schematic: 0.91 us (at most 5) at ff_cold_rc_typical
```
