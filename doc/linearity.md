# Linearity against frequency

Written by `make linearity` from a schematic run at tt, trimmed: compression of a 0.8 Vppd tone against 0.08 Vppd, its HD3, and the compression of smaller tones at 700 kHz. A failed run is recorded as it failed.

```
linearity tt: compress_200k_db=0.013732, hd3_200k_dbc=-50.086, compress_300k_db=0.076544, hd3_300k_dbc=-40.337, compress_400k_db=0.25271, hd3_400k_dbc=-34.243, compress_500k_db=0.60979, hd3_500k_dbc=-30.27, compress_600k_db=1.1613, hd3_600k_dbc=-27.568, compress_700k_db=1.8178, hd3_700k_dbc=-25.984, compress_800k_db=2.4331, hd3_800k_dbc=-25.675, compress_700k_0v4_db=0.3194, compress_700k_0v5_db=0.54558, compress_700k_0v6_db=0.86228
```
