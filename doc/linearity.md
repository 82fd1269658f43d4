# Linearity against frequency

Written by `make linearity` from a run at tt with mongmrc_ota extracted and the other cells from their schematics, trimmed: compression of a 0.8 Vppd tone against 0.08 Vppd, its HD3, and the compression of smaller tones at 700 kHz. A failed run is recorded as it failed.

```
linearity tt: compress_200k_db=0.014339, hd3_200k_dbc=-50.234, compress_300k_db=0.080795, hd3_300k_dbc=-40.553, compress_400k_db=0.26666, hd3_400k_dbc=-34.572, compress_500k_db=0.63795, hd3_500k_dbc=-30.743, compress_600k_db=1.1974, hd3_600k_dbc=-28.212, compress_700k_db=1.8501, hd3_700k_dbc=-26.829, compress_800k_db=2.4596, hd3_800k_dbc=-26.783, compress_700k_0v4_db=0.3383, compress_700k_0v5_db=0.57382, compress_700k_0v6_db=0.89829
```
