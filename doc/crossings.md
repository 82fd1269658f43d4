# Crossing corners

Written by `make crossings`: every corner bench at the ten crossings that CI leaves out, with mongmrc_ota simulated from its extracted layout and the other cells from their schematics. Each line is one bench at one crossing, as signoff sim printed it. A failed run is recorded as it failed.

```
trim ff_hot_1v62: f3db_mhz=0.98463, peaking_db=0, atten_4mhz_db=46.302, gain_700k_db=-0.26816, code_c1=10, code_cc=6, f3db_untrimmed_mhz=1.2123, f3db_lowest_mhz=0.91348, f3db_highest_mhz=1.5106, step_max_pct=7.4475
row f3db_trimmed, met on the schematic: 0.984633 MHz (at least 0.95, at most 1.05) at ff_hot_1v62
row peaking_trimmed, met on the schematic: 0 dB (at most 0.5) at ff_hot_1v62
row stopband_trimmed, met on the schematic: 46.3018 dB (at least 40) at ff_hot_1v62
row f3db_untrimmed, missed on the schematic: 1.21231 MHz (at least 0.95, at most 1.05) at ff_hot_1v62
row trim_code_c1, met on the schematic: 10 (at least 0, at most 15) at ff_hot_1v62
row trim_code_cc, met on the schematic: 6 (at least 0, at most 7) at ff_hot_1v62
row trim_gain_700k, met on the schematic: -0.268158 dB (at least -0.49, at most 0.01) at ff_hot_1v62
row trim_reach_low, met on the schematic: 0.913476 MHz (at most 0.97) at ff_hot_1v62
row trim_reach_high, met on the schematic: 1.51061 MHz (at least 1.03) at ff_hot_1v62
row trim_step, met on the schematic: 7.44753 % (at most 8.5) at ff_hot_1v62
trim ss_cold_1v98: f3db_mhz=1.0192, peaking_db=0.10013, atten_4mhz_db=47.876, gain_700k_db=-0.028694, code_c1=3, code_cc=1, f3db_untrimmed_mhz=0.87434, f3db_lowest_mhz=0.88542, f3db_highest_mhz=1.0961, step_max_pct=7.4074
row f3db_trimmed, met on the schematic: 1.01921 MHz (at least 0.95, at most 1.05) at ss_cold_1v98
row peaking_trimmed, met on the schematic: 0.100126 dB (at most 0.5) at ss_cold_1v98
row stopband_trimmed, met on the schematic: 47.8762 dB (at least 40) at ss_cold_1v98
row f3db_untrimmed, missed on the schematic: 0.874342 MHz (at least 0.95, at most 1.05) at ss_cold_1v98
row trim_code_c1, met on the schematic: 3 (at least 0, at most 15) at ss_cold_1v98
row trim_code_cc, met on the schematic: 1 (at least 0, at most 7) at ss_cold_1v98
row trim_gain_700k, met on the schematic: -0.0286935 dB (at least -0.49, at most 0.01) at ss_cold_1v98
row trim_reach_low, met on the schematic: 0.885424 MHz (at most 0.97) at ss_cold_1v98
row trim_reach_high, met on the schematic: 1.09615 MHz (at least 1.03) at ss_cold_1v98
row trim_step, met on the schematic: 7.4074 % (at most 8.5) at ss_cold_1v98
trim ss_cold_rc_low: f3db_mhz=1.0226, peaking_db=0.035365, atten_4mhz_db=45.801, gain_700k_db=-0.13416, code_c1=11, code_cc=4, f3db_untrimmed_mhz=1.098, f3db_lowest_mhz=0.88705, f3db_highest_mhz=1.3722, step_max_pct=7.789
row f3db_trimmed, met on the schematic: 1.02258 MHz (at least 0.95, at most 1.05) at ss_cold_rc_low
row peaking_trimmed, met on the schematic: 0.0353647 dB (at most 0.5) at ss_cold_rc_low
row stopband_trimmed, met on the schematic: 45.8012 dB (at least 40) at ss_cold_rc_low
row f3db_untrimmed, missed on the schematic: 1.09804 MHz (at least 0.95, at most 1.05) at ss_cold_rc_low
row trim_code_c1, met on the schematic: 11 (at least 0, at most 15) at ss_cold_rc_low
row trim_code_cc, met on the schematic: 4 (at least 0, at most 7) at ss_cold_rc_low
row trim_gain_700k, met on the schematic: -0.134162 dB (at least -0.49, at most 0.01) at ss_cold_rc_low
row trim_reach_low, met on the schematic: 0.887046 MHz (at most 0.97) at ss_cold_rc_low
row trim_reach_high, met on the schematic: 1.37218 MHz (at least 1.03) at ss_cold_rc_low
row trim_step, met on the schematic: 7.78899 % (at most 8.5) at ss_cold_rc_low
trim ff_hot_rc_high: f3db_mhz=1.0174, peaking_db=0.049079, atten_4mhz_db=47.577, gain_700k_db=-0.10505, code_c1=2, code_cc=2, f3db_untrimmed_mhz=0.91402, f3db_lowest_mhz=0.88367, f3db_highest_mhz=1.1742, step_max_pct=7.4938
row f3db_trimmed, met on the schematic: 1.01742 MHz (at least 0.95, at most 1.05) at ff_hot_rc_high
row peaking_trimmed, met on the schematic: 0.0490793 dB (at most 0.5) at ff_hot_rc_high
row stopband_trimmed, met on the schematic: 47.5765 dB (at least 40) at ff_hot_rc_high
row f3db_untrimmed, missed on the schematic: 0.914016 MHz (at least 0.95, at most 1.05) at ff_hot_rc_high
row trim_code_c1, met on the schematic: 2 (at least 0, at most 15) at ff_hot_rc_high
row trim_code_cc, met on the schematic: 2 (at least 0, at most 7) at ff_hot_rc_high
row trim_gain_700k, met on the schematic: -0.105047 dB (at least -0.49, at most 0.01) at ff_hot_rc_high
row trim_reach_low, met on the schematic: 0.883669 MHz (at most 0.97) at ff_hot_rc_high
row trim_reach_high, met on the schematic: 1.17423 MHz (at least 1.03) at ff_hot_rc_high
row trim_step, met on the schematic: 7.49381 % (at most 8.5) at ff_hot_rc_high
trim ss_hot_rc_typical: f3db_mhz=1.0179, peaking_db=0, atten_4mhz_db=46.749, gain_700k_db=-0.24511, code_c1=5, code_cc=3, f3db_untrimmed_mhz=1.009, f3db_lowest_mhz=0.87854, f3db_highest_mhz=1.2647, step_max_pct=7.6105
row f3db_trimmed, met on the schematic: 1.01786 MHz (at least 0.95, at most 1.05) at ss_hot_rc_typical
row peaking_trimmed, met on the schematic: 0 dB (at most 0.5) at ss_hot_rc_typical
row stopband_trimmed, met on the schematic: 46.7491 dB (at least 40) at ss_hot_rc_typical
row f3db_untrimmed, met on the schematic: 1.00899 MHz (at least 0.95, at most 1.05) at ss_hot_rc_typical
row trim_code_c1, met on the schematic: 5 (at least 0, at most 15) at ss_hot_rc_typical
row trim_code_cc, met on the schematic: 3 (at least 0, at most 7) at ss_hot_rc_typical
row trim_gain_700k, met on the schematic: -0.245108 dB (at least -0.49, at most 0.01) at ss_hot_rc_typical
row trim_reach_low, met on the schematic: 0.878537 MHz (at most 0.97) at ss_hot_rc_typical
row trim_reach_high, met on the schematic: 1.26468 MHz (at least 1.03) at ss_hot_rc_typical
row trim_step, met on the schematic: 7.61049 % (at most 8.5) at ss_hot_rc_typical
trim ff_cold_rc_typical: f3db_mhz=0.97412, peaking_db=0, atten_4mhz_db=47.19, gain_700k_db=-0.36679, code_c1=6, code_cc=4, f3db_untrimmed_mhz=1.0352, f3db_lowest_mhz=0.9031, f3db_highest_mhz=1.2925, step_max_pct=7.4191
row f3db_trimmed, met on the schematic: 0.974119 MHz (at least 0.95, at most 1.05) at ff_cold_rc_typical
row peaking_trimmed, met on the schematic: 0 dB (at most 0.5) at ff_cold_rc_typical
row stopband_trimmed, met on the schematic: 47.19 dB (at least 40) at ff_cold_rc_typical
row f3db_untrimmed, met on the schematic: 1.03522 MHz (at least 0.95, at most 1.05) at ff_cold_rc_typical
row trim_code_c1, met on the schematic: 6 (at least 0, at most 15) at ff_cold_rc_typical
row trim_code_cc, met on the schematic: 4 (at least 0, at most 7) at ff_cold_rc_typical
row trim_gain_700k, met on the schematic: -0.366791 dB (at least -0.49, at most 0.01) at ff_cold_rc_typical
row trim_reach_low, met on the schematic: 0.903097 MHz (at most 0.97) at ff_cold_rc_typical
row trim_reach_high, met on the schematic: 1.29245 MHz (at least 1.03) at ff_cold_rc_typical
row trim_step, met on the schematic: 7.41912 % (at most 8.5) at ff_cold_rc_typical
trim tt_cold_rc_high: f3db_mhz=1.0124, peaking_db=0.11866, atten_4mhz_db=47.94, gain_700k_db=-0.013407, code_c1=3, code_cc=1, f3db_untrimmed_mhz=0.86738, f3db_lowest_mhz=0.87855, f3db_highest_mhz=1.0892, step_max_pct=7.6574
row f3db_trimmed, met on the schematic: 1.01236 MHz (at least 0.95, at most 1.05) at tt_cold_rc_high
row peaking_trimmed, met on the schematic: 0.118662 dB (at most 0.5) at tt_cold_rc_high
row stopband_trimmed, met on the schematic: 47.9402 dB (at least 40) at tt_cold_rc_high
row f3db_untrimmed, missed on the schematic: 0.867377 MHz (at least 0.95, at most 1.05) at tt_cold_rc_high
row trim_code_c1, met on the schematic: 3 (at least 0, at most 15) at tt_cold_rc_high
row trim_code_cc, met on the schematic: 1 (at least 0, at most 7) at tt_cold_rc_high
row trim_gain_700k, met on the schematic: -0.0134074 dB (at least -0.49, at most 0.01) at tt_cold_rc_high
row trim_reach_low, met on the schematic: 0.878547 MHz (at most 0.97) at tt_cold_rc_high
row trim_reach_high, met on the schematic: 1.08915 MHz (at least 1.03) at tt_cold_rc_high
row trim_step, met on the schematic: 7.65741 % (at most 8.5) at tt_cold_rc_high
trim tt_cold_rc_low: f3db_mhz=1.0086, peaking_db=0.00993, atten_4mhz_db=45.897, gain_700k_db=-0.16774, code_c1=11, code_cc=5, f3db_untrimmed_mhz=1.1625, f3db_lowest_mhz=0.87427, f3db_highest_mhz=1.4393, step_max_pct=7.637
row f3db_trimmed, met on the schematic: 1.00856 MHz (at least 0.95, at most 1.05) at tt_cold_rc_low
row peaking_trimmed, met on the schematic: 0.00993004 dB (at most 0.5) at tt_cold_rc_low
row stopband_trimmed, met on the schematic: 45.8974 dB (at least 40) at tt_cold_rc_low
row f3db_untrimmed, missed on the schematic: 1.16251 MHz (at least 0.95, at most 1.05) at tt_cold_rc_low
row trim_code_c1, met on the schematic: 11 (at least 0, at most 15) at tt_cold_rc_low
row trim_code_cc, met on the schematic: 5 (at least 0, at most 7) at tt_cold_rc_low
row trim_gain_700k, met on the schematic: -0.167741 dB (at least -0.49, at most 0.01) at tt_cold_rc_low
row trim_reach_low, met on the schematic: 0.874271 MHz (at most 0.97) at tt_cold_rc_low
row trim_reach_high, met on the schematic: 1.4393 MHz (at least 1.03) at tt_cold_rc_low
row trim_step, met on the schematic: 7.63702 % (at most 8.5) at tt_cold_rc_low
trim tt_hot_rc_high: f3db_mhz=0.98905, peaking_db=0, atten_4mhz_db=48.088, gain_700k_db=-0.35716, code_c1=2, code_cc=2, f3db_untrimmed_mhz=0.89505, f3db_lowest_mhz=0.91775, f3db_highest_mhz=1.1403, step_max_pct=7.4568
row f3db_trimmed, met on the schematic: 0.989054 MHz (at least 0.95, at most 1.05) at tt_hot_rc_high
row peaking_trimmed, met on the schematic: 0 dB (at most 0.5) at tt_hot_rc_high
row stopband_trimmed, met on the schematic: 48.0882 dB (at least 40) at tt_hot_rc_high
row f3db_untrimmed, missed on the schematic: 0.895053 MHz (at least 0.95, at most 1.05) at tt_hot_rc_high
row trim_code_c1, met on the schematic: 2 (at least 0, at most 15) at tt_hot_rc_high
row trim_code_cc, met on the schematic: 2 (at least 0, at most 7) at tt_hot_rc_high
row trim_gain_700k, met on the schematic: -0.357161 dB (at least -0.49, at most 0.01) at tt_hot_rc_high
row trim_reach_low, met on the schematic: 0.917749 MHz (at most 0.97) at tt_hot_rc_high
row trim_reach_high, met on the schematic: 1.14035 MHz (at least 1.03) at tt_hot_rc_high
row trim_step, met on the schematic: 7.45676 % (at most 8.5) at tt_hot_rc_high
trim tt_hot_rc_low: f3db_mhz=0.9892, peaking_db=0, atten_4mhz_db=46.404, gain_700k_db=-0.30191, code_c1=10, code_cc=6, f3db_untrimmed_mhz=1.2182, f3db_lowest_mhz=0.91818, f3db_highest_mhz=1.5151, step_max_pct=7.4808
row f3db_trimmed, met on the schematic: 0.989203 MHz (at least 0.95, at most 1.05) at tt_hot_rc_low
row peaking_trimmed, met on the schematic: 0 dB (at most 0.5) at tt_hot_rc_low
row stopband_trimmed, met on the schematic: 46.4038 dB (at least 40) at tt_hot_rc_low
row f3db_untrimmed, missed on the schematic: 1.21823 MHz (at least 0.95, at most 1.05) at tt_hot_rc_low
row trim_code_c1, met on the schematic: 10 (at least 0, at most 15) at tt_hot_rc_low
row trim_code_cc, met on the schematic: 6 (at least 0, at most 7) at tt_hot_rc_low
row trim_gain_700k, met on the schematic: -0.301914 dB (at least -0.49, at most 0.01) at tt_hot_rc_low
row trim_reach_low, met on the schematic: 0.918179 MHz (at most 0.97) at tt_hot_rc_low
row trim_reach_high, met on the schematic: 1.51506 MHz (at least 1.03) at tt_hot_rc_low
row trim_step, met on the schematic: 7.48078 % (at most 8.5) at tt_hot_rc_low
noise ff_hot_1v62: irn_uvrms=52.441, en_nv=12.13, en1_nv=11.775, en2_nv=12.13
row noise, met on the schematic: 52.4409 uVrms (at most 60) at ff_hot_1v62
noise ss_cold_1v98: irn_uvrms=44.111, en_nv=9.6938, en1_nv=9.3422, en2_nv=9.6938
row noise, met on the schematic: 44.1114 uVrms (at most 60) at ss_cold_1v98
noise ss_cold_rc_low: irn_uvrms=42.23, en_nv=9.9852, en1_nv=9.6294, en2_nv=9.9852
row noise, met on the schematic: 42.2295 uVrms (at most 60) at ss_cold_rc_low
noise ff_hot_rc_high: irn_uvrms=54.497, en_nv=11.864, en1_nv=11.511, en2_nv=11.864
row noise, met on the schematic: 54.4974 uVrms (at most 60) at ff_hot_rc_high
noise ss_hot_rc_typical: irn_uvrms=53.026, en_nv=12.145, en1_nv=11.825, en2_nv=12.145
row noise, met on the schematic: 53.0264 uVrms (at most 60) at ss_hot_rc_typical
noise ff_cold_rc_typical: irn_uvrms=44.183, en_nv=9.6942, en1_nv=9.2966, en2_nv=9.6942
row noise, met on the schematic: 44.1826 uVrms (at most 60) at ff_cold_rc_typical
noise tt_cold_rc_high: irn_uvrms=44.473, en_nv=9.7304, en1_nv=9.3515, en2_nv=9.7304
row noise, met on the schematic: 44.4731 uVrms (at most 60) at tt_cold_rc_high
noise tt_cold_rc_low: irn_uvrms=42.358, en_nv=9.8686, en1_nv=9.4975, en2_nv=9.8686
row noise, met on the schematic: 42.3582 uVrms (at most 60) at tt_cold_rc_low
noise tt_hot_rc_high: irn_uvrms=54.88, en_nv=11.962, en1_nv=11.626, en2_nv=11.962
row noise, met on the schematic: 54.8796 uVrms (at most 60) at tt_hot_rc_high
noise tt_hot_rc_low: irn_uvrms=52.005, en_nv=12.115, en1_nv=11.786, en2_nv=12.115
row noise, met on the schematic: 52.005 uVrms (at most 60) at tt_hot_rc_low
hd3 ff_hot_1v62: hd3_dbc=-60.756
row hd3, met on the schematic: -60.7559 dBc (at most -50) at ff_hot_1v62
row hd3_stretch, met on the schematic: -60.7559 dBc (at most -60) at ff_hot_1v62
hd3 ss_cold_1v98: hd3_dbc=-55.359
row hd3, met on the schematic: -55.3595 dBc (at most -50) at ss_cold_1v98
row hd3_stretch, missed on the schematic: -55.3595 dBc (at most -60) at ss_cold_1v98
hd3 ss_cold_rc_low: hd3_dbc=-55.849
row hd3, met on the schematic: -55.8485 dBc (at most -50) at ss_cold_rc_low
row hd3_stretch, missed on the schematic: -55.8485 dBc (at most -60) at ss_cold_rc_low
hd3 ff_hot_rc_high: hd3_dbc=-61.925
row hd3, met on the schematic: -61.925 dBc (at most -50) at ff_hot_rc_high
row hd3_stretch, met on the schematic: -61.925 dBc (at most -60) at ff_hot_rc_high
hd3 ss_hot_rc_typical: hd3_dbc=-62.933
row hd3, met on the schematic: -62.9329 dBc (at most -50) at ss_hot_rc_typical
row hd3_stretch, met on the schematic: -62.9329 dBc (at most -60) at ss_hot_rc_typical
hd3 ff_cold_rc_typical: hd3_dbc=-52.712
row hd3, met on the schematic: -52.7115 dBc (at most -50) at ff_cold_rc_typical
row hd3_stretch, missed on the schematic: -52.7115 dBc (at most -60) at ff_cold_rc_typical
hd3 tt_cold_rc_high: hd3_dbc=-54.898
row hd3, met on the schematic: -54.8983 dBc (at most -50) at tt_cold_rc_high
row hd3_stretch, missed on the schematic: -54.8983 dBc (at most -60) at tt_cold_rc_high
hd3 tt_cold_rc_low: hd3_dbc=-54.163
row hd3, met on the schematic: -54.1633 dBc (at most -50) at tt_cold_rc_low
row hd3_stretch, missed on the schematic: -54.1633 dBc (at most -60) at tt_cold_rc_low
hd3 tt_hot_rc_high: hd3_dbc=-61.566
row hd3, met on the schematic: -61.5662 dBc (at most -50) at tt_hot_rc_high
row hd3_stretch, met on the schematic: -61.5662 dBc (at most -60) at tt_hot_rc_high
hd3 tt_hot_rc_low: hd3_dbc=-60.699
row hd3, met on the schematic: -60.6987 dBc (at most -50) at tt_hot_rc_low
row hd3_stretch, met on the schematic: -60.6987 dBc (at most -60) at tt_hot_rc_low
swing ff_hot_1v62: compress_700k_db=5.0323, hd3_700k_dbc=-24.218
row swing_700k, missed on the schematic: 5.03225 dB (at most 1) at ff_hot_1v62
swing ss_cold_1v98: compress_700k_db=6.5822, hd3_700k_dbc=-23.32
row swing_700k, missed on the schematic: 6.58215 dB (at most 1) at ss_cold_1v98
swing ss_cold_rc_low: compress_700k_db=7.052, hd3_700k_dbc=-23.037
row swing_700k, missed on the schematic: 7.05204 dB (at most 1) at ss_cold_rc_low
swing ff_hot_rc_high: compress_700k_db=4.4867, hd3_700k_dbc=-24.397
row swing_700k, missed on the schematic: 4.4867 dB (at most 1) at ff_hot_rc_high
swing ss_hot_rc_typical: compress_700k_db=4.3616, hd3_700k_dbc=-24.401
row swing_700k, missed on the schematic: 4.36159 dB (at most 1) at ss_hot_rc_typical
swing ff_cold_rc_typical: compress_700k_db=7.4395, hd3_700k_dbc=-23.675
row swing_700k, missed on the schematic: 7.43953 dB (at most 1) at ff_cold_rc_typical
swing tt_cold_rc_high: compress_700k_db=6.7439, hd3_700k_dbc=-23.372
row swing_700k, missed on the schematic: 6.74387 dB (at most 1) at tt_cold_rc_high
swing tt_cold_rc_low: compress_700k_db=7.3887, hd3_700k_dbc=-23.234
row swing_700k, missed on the schematic: 7.38875 dB (at most 1) at tt_cold_rc_low
swing tt_hot_rc_high: compress_700k_db=4.4521, hd3_700k_dbc=-24.678
row swing_700k, missed on the schematic: 4.45208 dB (at most 1) at tt_hot_rc_high
swing tt_hot_rc_low: compress_700k_db=4.8778, hd3_700k_dbc=-24.242
row swing_700k, missed on the schematic: 4.87785 dB (at most 1) at tt_hot_rc_low
wake ff_hot_1v62: t_wake_us=1.3086, clamp_us=1.1824, cm_release_mv=15.199, tau_us=0.29795
row wakeup, met on the schematic: 1.30858 us (at most 5) at ff_hot_1v62
wake ss_cold_1v98: t_wake_us=1.7887, clamp_us=1.7948, cm_release_mv=9.1142, tau_us=0.47416
row wakeup, met on the schematic: 1.78869 us (at most 5) at ss_cold_1v98
wake ss_cold_rc_low: t_wake_us=0.97876, clamp_us=1.1679, cm_release_mv=5.0631, tau_us=0
row wakeup, met on the schematic: 0.978762 us (at most 5) at ss_cold_rc_low
wake ff_hot_rc_high: t_wake_us=2.3334, clamp_us=1.8795, cm_release_mv=26.705, tau_us=0.46434
row wakeup, met on the schematic: 2.33343 us (at most 5) at ff_hot_rc_high
wake ss_hot_rc_typical: t_wake_us=1.3336, clamp_us=1.5109, cm_release_mv=6.2423, tau_us=0.38166
row wakeup, met on the schematic: 1.33362 us (at most 5) at ss_hot_rc_typical
wake ff_cold_rc_typical: t_wake_us=1.7186, clamp_us=1.4625, cm_release_mv=19.228, tau_us=0.37885
row wakeup, met on the schematic: 1.71862 us (at most 5) at ff_cold_rc_typical
wake tt_cold_rc_high: t_wake_us=1.7887, clamp_us=1.8676, cm_release_mv=8.024, tau_us=0.47679
row wakeup, met on the schematic: 1.78871 us (at most 5) at tt_cold_rc_high
wake tt_cold_rc_low: t_wake_us=1.2937, clamp_us=1.1378, cm_release_mv=16.219, tau_us=0.30716
row wakeup, met on the schematic: 1.29372 us (at most 5) at tt_cold_rc_low
wake tt_hot_rc_high: t_wake_us=1.8685, clamp_us=1.8707, cm_release_mv=10.169, tau_us=0.46756
row wakeup, met on the schematic: 1.86853 us (at most 5) at tt_hot_rc_high
wake tt_hot_rc_low: t_wake_us=1.2885, clamp_us=1.1414, cm_release_mv=16.925, tau_us=0.29549
row wakeup, met on the schematic: 1.28853 us (at most 5) at tt_hot_rc_low
loop ff_hot_1v62: out1_cm_v=0.80389, out2_cm_v=0.80393, stage1_cm1_v=1.1076, stage1_cm2_v=1.116, wu1_mhz=2.7972, wu2_mhz=1.1399, pm_dm_deg=74.996, pm_cm_deg=66.416, cm_inner=11.569, headroom_mv=130.29
row ota_stability, met on the schematic: 74.9955 deg (at least 60) at ff_hot_1v62
row cmfb_stability, met on the schematic: 66.4162 deg (at least 60) at ff_hot_1v62
row headroom, met on the schematic: 130.289 mV (at least 80) at ff_hot_1v62
loop ss_cold_1v98: out1_cm_v=0.98525, out2_cm_v=0.98525, stage1_cm1_v=1.1919, stage1_cm2_v=1.1975, wu1_mhz=2.1703, wu2_mhz=0.8785, pm_dm_deg=81.739, pm_cm_deg=72.761, cm_inner=16.659, headroom_mv=254.85
row ota_stability, met on the schematic: 81.7388 deg (at least 60) at ss_cold_1v98
row cmfb_stability, met on the schematic: 72.7609 deg (at least 60) at ss_cold_1v98
row headroom, met on the schematic: 254.847 mV (at least 80) at ss_cold_1v98
loop ss_cold_rc_low: out1_cm_v=0.8059, out2_cm_v=0.80592, stage1_cm1_v=0.8295, stage1_cm2_v=0.83526, wu1_mhz=2.6034, wu2_mhz=1.0577, pm_dm_deg=76.126, pm_cm_deg=68.446, cm_inner=15.02, headroom_mv=101.85
row ota_stability, met on the schematic: 76.1261 deg (at least 60) at ss_cold_rc_low
row cmfb_stability, met on the schematic: 68.446 deg (at least 60) at ss_cold_rc_low
row headroom, met on the schematic: 101.85 mV (at least 80) at ss_cold_rc_low
loop ff_hot_rc_high: out1_cm_v=0.98312, out2_cm_v=0.98318, stage1_cm1_v=1.4693, stage1_cm2_v=1.4778, wu1_mhz=2.3063, wu2_mhz=0.93422, pm_dm_deg=81.13, pm_cm_deg=71.47, cm_inner=10.666, headroom_mv=149.49
row ota_stability, met on the schematic: 81.1303 deg (at least 60) at ff_hot_rc_high
row cmfb_stability, met on the schematic: 71.4697 deg (at least 60) at ff_hot_rc_high
row headroom, met on the schematic: 149.49 mV (at least 80) at ff_hot_rc_high
loop ss_hot_rc_typical: out1_cm_v=0.80327, out2_cm_v=0.80325, stage1_cm1_v=0.94544, stage1_cm2_v=0.95355, wu1_mhz=2.4554, wu2_mhz=0.9943, pm_dm_deg=79.586, pm_cm_deg=69.714, cm_inner=21.802, headroom_mv=93.681
row ota_stability, met on the schematic: 79.5861 deg (at least 60) at ss_hot_rc_typical
row cmfb_stability, met on the schematic: 69.7136 deg (at least 60) at ss_hot_rc_typical
row headroom, met on the schematic: 93.6811 mV (at least 80) at ss_hot_rc_typical
loop ff_cold_rc_typical: out1_cm_v=0.98551, out2_cm_v=0.98553, stage1_cm1_v=1.3565, stage1_cm2_v=1.3625, wu1_mhz=2.4507, wu2_mhz=0.99668, pm_dm_deg=77.319, pm_cm_deg=69.775, cm_inner=12.899, headroom_mv=290.98
row ota_stability, met on the schematic: 77.3186 deg (at least 60) at ff_cold_rc_typical
row cmfb_stability, met on the schematic: 69.7747 deg (at least 60) at ff_cold_rc_typical
row headroom, met on the schematic: 290.975 mV (at least 80) at ff_cold_rc_typical
loop tt_cold_rc_high: out1_cm_v=0.89519, out2_cm_v=0.8952, stage1_cm1_v=1.094, stage1_cm2_v=1.0999, wu1_mhz=2.138, wu2_mhz=0.86635, pm_dm_deg=80.857, pm_cm_deg=72.338, cm_inner=17.219, headroom_mv=195.59
row ota_stability, met on the schematic: 80.8567 deg (at least 60) at tt_cold_rc_high
row cmfb_stability, met on the schematic: 72.3378 deg (at least 60) at tt_cold_rc_high
row headroom, met on the schematic: 195.594 mV (at least 80) at tt_cold_rc_high
loop tt_cold_rc_low: out1_cm_v=0.89593, out2_cm_v=0.89595, stage1_cm1_v=1.0941, stage1_cm2_v=1.0999, wu1_mhz=2.6833, wu2_mhz=1.0923, pm_dm_deg=75.325, pm_cm_deg=68.033, cm_inner=11.848, headroom_mv=196.14
row ota_stability, met on the schematic: 75.3248 deg (at least 60) at tt_cold_rc_low
row cmfb_stability, met on the schematic: 68.0332 deg (at least 60) at tt_cold_rc_low
row headroom, met on the schematic: 196.142 mV (at least 80) at tt_cold_rc_low
loop tt_hot_rc_high: out1_cm_v=0.89292, out2_cm_v=0.89293, stage1_cm1_v=1.2084, stage1_cm2_v=1.2166, wu1_mhz=2.2562, wu2_mhz=0.91298, pm_dm_deg=81.814, pm_cm_deg=71.734, cm_inner=16.768, headroom_mv=187.84
row ota_stability, met on the schematic: 81.8136 deg (at least 60) at tt_hot_rc_high
row cmfb_stability, met on the schematic: 71.7339 deg (at least 60) at tt_hot_rc_high
row headroom, met on the schematic: 187.842 mV (at least 80) at tt_hot_rc_high
loop tt_hot_rc_low: out1_cm_v=0.89399, out2_cm_v=0.89402, stage1_cm1_v=1.2084, stage1_cm2_v=1.2166, wu1_mhz=2.8324, wu2_mhz=1.1526, pm_dm_deg=75.881, pm_cm_deg=66.895, cm_inner=12.374, headroom_mv=188.54
row ota_stability, met on the schematic: 75.881 deg (at least 60) at tt_hot_rc_low
row cmfb_stability, met on the schematic: 66.8954 deg (at least 60) at tt_hot_rc_low
row headroom, met on the schematic: 188.541 mV (at least 80) at tt_hot_rc_low
cmstep ff_hot_1v62: t_cm_us=0.515, cm_excursion_mv=5.154
row cmstep, met on the schematic: 0.515 us (at most 5) at ff_hot_1v62
cmstep ss_cold_1v98: t_cm_us=0.54, cm_excursion_mv=3.9165
row cmstep, met on the schematic: 0.54 us (at most 5) at ss_cold_1v98
cmstep ss_cold_rc_low: t_cm_us=0.475, cm_excursion_mv=5.274
row cmstep, met on the schematic: 0.475 us (at most 5) at ss_cold_rc_low
cmstep ff_hot_rc_high: t_cm_us=0.56, cm_excursion_mv=3.8903
row cmstep, met on the schematic: 0.56 us (at most 5) at ff_hot_rc_high
cmstep ss_hot_rc_typical: t_cm_us=0.51, cm_excursion_mv=4.4702
row cmstep, met on the schematic: 0.51 us (at most 5) at ss_hot_rc_typical
cmstep ff_cold_rc_typical: t_cm_us=0.555, cm_excursion_mv=4.5443
row cmstep, met on the schematic: 0.555 us (at most 5) at ff_cold_rc_typical
cmstep tt_cold_rc_high: t_cm_us=0.545, cm_excursion_mv=4.0717
row cmstep, met on the schematic: 0.545 us (at most 5) at tt_cold_rc_high
cmstep tt_cold_rc_low: t_cm_us=0.5, cm_excursion_mv=5.1968
row cmstep, met on the schematic: 0.5 us (at most 5) at tt_cold_rc_low
cmstep tt_hot_rc_high: t_cm_us=0.565, cm_excursion_mv=3.884
row cmstep, met on the schematic: 0.565 us (at most 5) at tt_hot_rc_high
cmstep tt_hot_rc_low: t_cm_us=0.505, cm_excursion_mv=4.9435
row cmstep, met on the schematic: 0.505 us (at most 5) at tt_hot_rc_low
```
