# Linearity against frequency

Written by `make linearity` from a schematic run at tt, trimmed: compression of a 0.8 Vppd tone against 0.08 Vppd, its HD3, and the compression of smaller tones at 700 kHz. A failed run is recorded as it failed.

```
linearity tt: compress_200k_db=0.013473, hd3_200k_dbc=-50.12, compress_300k_db=0.076912, hd3_300k_dbc=-40.271, compress_400k_db=0.25965, hd3_400k_dbc=-34.132, compress_500k_db=0.63989, hd3_500k_dbc=-30.107, compress_600k_db=1.2343, hd3_600k_dbc=-27.375, compress_700k_db=1.9382, hd3_700k_dbc=-25.824, compress_800k_db=2.5834, hd3_800k_dbc=-25.642, compress_700k_0v4_db=0.34481, compress_700k_0v5_db=0.58922, compress_700k_0v6_db=0.93006
```
