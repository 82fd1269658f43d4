# Crossing corners

Written by `make crossings` from schematic netlists: every corner bench at the six crossings that CI leaves out. A failed run is recorded as it failed.

```
trim ff_hot_1v62: f3db_mhz=1.0182, peaking_db=0.077033, atten_4mhz_db=44.597, gain_700k_db=-0.043528, code_c1=11, code_cc=3, f3db_untrimmed_mhz=1.0189
trim ss_cold_1v98: f3db_mhz=0.97496, peaking_db=0.023623, atten_4mhz_db=49.556, gain_700k_db=-0.23236, code_c1=3, code_cc=3, f3db_untrimmed_mhz=0.95676
trim ss_cold_rc_low: f3db_mhz=0.98096, peaking_db=0, atten_4mhz_db=47.008, gain_700k_db=-0.34477, code_c1=14, code_cc=6, f3db_untrimmed_mhz=1.2222
trim ff_hot_rc_high: f3db_mhz=1.0337, peaking_db=0.014656, atten_4mhz_db=46.01, gain_700k_db=-0.13801, code_c1=0, code_cc=0, f3db_untrimmed_mhz=0.78102
trim ss_hot_rc_typical: f3db_mhz=1.015, peaking_db=0.027847, atten_4mhz_db=46.351, gain_700k_db=-0.13291, code_c1=5, code_cc=1, f3db_untrimmed_mhz=0.85169
trim ff_cold_rc_typical: f3db_mhz=1.0008, peaking_db=0, atten_4mhz_db=46.889, gain_700k_db=-0.29323, code_c1=6, code_cc=5, f3db_untrimmed_mhz=1.1385
noise ff_hot_1v62: irn_uvrms=54.092, en_nv=13.273, en1_nv=12.888, en2_nv=13.273
noise ss_cold_1v98: irn_uvrms=44.542, en_nv=9.3884, en1_nv=9.1533, en2_nv=9.3884
noise ss_cold_rc_low: irn_uvrms=42.331, en_nv=9.694, en1_nv=9.4536, en2_nv=9.694
noise ff_hot_rc_high: irn_uvrms=56.589, en_nv=13.029, en1_nv=12.62, en2_nv=13.029
noise ss_hot_rc_typical: irn_uvrms=55.263, en_nv=13.289, en1_nv=12.94, en2_nv=13.289
noise ff_cold_rc_typical: irn_uvrms=43.287, en_nv=9.3839, en1_nv=9.1172, en2_nv=9.3839
hd3 ff_hot_1v62: hd3_dbc=-62.994
hd3 ss_cold_1v98: hd3_dbc=-67.939
hd3 ss_cold_rc_low: hd3_dbc=-64.242
hd3 ff_hot_rc_high: hd3_dbc=-64.954
hd3 ss_hot_rc_typical: hd3_dbc=-68.425
hd3 ff_cold_rc_typical: hd3_dbc=-66.335
swing ff_hot_1v62: compress_700k_db=1.6157, hd3_700k_dbc=-26.695
swing ss_cold_1v98: compress_700k_db=2.4434, hd3_700k_dbc=-25.201
swing ss_cold_rc_low: compress_700k_db=2.5215, hd3_700k_dbc=-24.403
swing ff_hot_rc_high: compress_700k_db=1.4142, hd3_700k_dbc=-28.992
swing ss_hot_rc_typical: compress_700k_db=1.2995, hd3_700k_dbc=-28.092
swing ff_cold_rc_typical: compress_700k_db=2.6009, hd3_700k_dbc=-24.368
wake ff_hot_1v62: t_wake_us=1.3038, clamp_us=1.1818
wake ss_cold_1v98: t_wake_us=0.98387, clamp_us=1.7944
wake ss_cold_rc_low: t_wake_us=0.59893, clamp_us=1.1714
wake ff_hot_rc_high: t_wake_us=3.1986, clamp_us=1.8785
wake ss_hot_rc_typical: t_wake_us=0.93381, clamp_us=1.5102
wake ff_cold_rc_typical: t_wake_us=1.2188, clamp_us=1.4663
loop ff_hot_1v62: out1_cm_v=0.80784, out2_cm_v=0.80794, stage1_cm1_v=1.1302, stage1_cm2_v=1.1383, stage2_p1_ua=161.62, stage2_p2_ua=151.76, wu1_mhz=2.2913, wu2_mhz=0.93444, pm_dm_deg=72.4
loop ss_cold_1v98: out1_cm_v=0.98929, out2_cm_v=0.98931, stage1_cm1_v=1.1747, stage1_cm2_v=1.1809, stage2_p1_ua=167.16, stage2_p2_ua=156.9, wu1_mhz=2.4506, wu2_mhz=0.98564, pm_dm_deg=83.94
loop ss_cold_rc_low: out1_cm_v=0.80747, out2_cm_v=0.80743, stage1_cm1_v=0.81197, stage1_cm2_v=0.81828, stage2_p1_ua=162.65, stage2_p2_ua=152.77, wu1_mhz=2.9151, wu2_mhz=1.1852, pm_dm_deg=77.062
loop ff_hot_rc_high: out1_cm_v=0.99071, out2_cm_v=0.9911, stage1_cm1_v=1.4915, stage1_cm2_v=1.4996, stage2_p1_ua=165.69, stage2_p2_ua=155.46, wu1_mhz=1.8685, wu2_mhz=0.75148, pm_dm_deg=78.64
loop ss_hot_rc_typical: out1_cm_v=0.80624, out2_cm_v=0.80618, stage1_cm1_v=0.96642, stage1_cm2_v=0.97415, stage2_p1_ua=163.48, stage2_p2_ua=153.58, wu1_mhz=2.0141, wu2_mhz=0.81432, pm_dm_deg=77.099
loop ff_cold_rc_typical: out1_cm_v=0.98913, out2_cm_v=0.98916, stage1_cm1_v=1.339, stage1_cm2_v=1.3456, stage2_p1_ua=164.78, stage2_p2_ua=154.66, wu1_mhz=2.7551, wu2_mhz=1.1179, pm_dm_deg=78.421
```
