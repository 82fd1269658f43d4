# Linearity against frequency

Written by `make linearity` from a run at tt with mongmrc_ota extracted and the other cells from their schematics, trimmed: compression of a 0.8 Vppd tone against 0.08 Vppd, its HD3, and the compression of smaller tones at 700 kHz. A failed run is recorded as it failed.

```
linearity tt: compress_200k_db=0.12316, hd3_200k_dbc=-37.217, compress_300k_db=0.74399, hd3_300k_dbc=-28.315, compress_400k_db=2.0502, hd3_400k_dbc=-24.628, compress_500k_db=3.5246, hd3_500k_dbc=-23.241, compress_600k_db=4.8985, hd3_600k_dbc=-23.005, compress_700k_db=6.1356, hd3_700k_dbc=-24, compress_800k_db=7.0143, hd3_800k_dbc=-25.624, compress_700k_0v4_db=1.8585, compress_700k_0v5_db=2.8891, compress_700k_0v6_db=3.9941
```
