# Trim map

Written by `make trim-map` (tcl/trim_map.tcl) from 36 runs of the trim bench at the corners of extra/trim_map.toml, on mongmrc_ota extracted by Magic, mongmrc_bias, mongmrc_c1bank, mongmrc_ccbank and mongmrc_decoder from their schematics. Each run sweeps all 128 code pairs. A failed run is recorded as it failed. Edits by hand are lost at the next run.

At each temperature the trim bench picks its own codes, and the trimmed corner is the corner at that pair. The part trimmed at 27 C keeps the codes picked at 27 C in its own condition, and its corner at every other temperature is read from that temperature's full table. The corner must stay within 0.95 to 1.05 MHz.

![Trimmed corner and the part trimmed at 27 C against temperature](plots/trim_map.png)

## ss, R and C high, 1.62 V

| Temperature (C) | tc1 | tcc | Trimmed (MHz) | 27 C part, tc1 3 tcc 1 (MHz) |
|---|---|---|---|---|
| -20 | 3 | 1 | 0.970 | 0.970 |
| -5 | 3 | 1 | 0.983 | 0.983 |
| 10 | 3 | 1 | 0.993 | 0.993 |
| 25 | 3 | 1 | 1.002 | 1.002 |
| 27 | 3 | 1 | 1.003 | 1.003 |
| 40 | 2 | 1 | 1.012 | 1.009 |
| 55 | 2 | 1 | 1.018 | 1.014 |
| 70 | 2 | 1 | 1.023 | 1.017 |
| 85 | 2 | 1 | 1.026 | 1.020 |

## ff, R and C low, 1.98 V

| Temperature (C) | tc1 | tcc | Trimmed (MHz) | 27 C part, tc1 11 tcc 6 (MHz) |
|---|---|---|---|---|
| -20 | 11 | 6 | 0.978 | 0.978 |
| -5 | 10 | 6 | 0.989 | 0.988 |
| 10 | 10 | 6 | 0.999 | 0.996 |
| 25 | 11 | 6 | 1.003 | 1.003 |
| 27 | 11 | 6 | 1.004 | 1.004 |
| 40 | 10 | 6 | 1.011 | 1.008 |
| 55 | 10 | 6 | 1.015 | 1.012 |
| 70 | 10 | 6 | 1.018 | 1.014 |
| 85 | 10 | 6 | 1.020 | 1.016 |

## tt, 1.80 V

| Temperature (C) | tc1 | tcc | Trimmed (MHz) | 27 C part, tc1 6 tcc 4 (MHz) |
|---|---|---|---|---|
| -20 | 6 | 3 | 1.008 | 0.939 |
| -5 | 6 | 3 | 1.017 | 0.950 |
| 10 | 6 | 3 | 1.025 | 0.958 |
| 25 | 6 | 4 | 0.965 | 0.965 |
| 27 | 6 | 4 | 0.966 | 0.966 |
| 40 | 6 | 4 | 0.971 | 0.971 |
| 55 | 6 | 4 | 0.976 | 0.976 |
| 70 | 5 | 4 | 0.981 | 0.980 |
| 85 | 5 | 4 | 0.984 | 0.983 |

## tt, R and C high, 1.80 V

| Temperature (C) | tc1 | tcc | Trimmed (MHz) | 27 C part, tc1 3 tcc 2 (MHz) |
|---|---|---|---|---|
| -20 | 3 | 1 | 1.012 | 0.946 |
| -5 | 2 | 1 | 1.025 | 0.955 |
| 10 | 2 | 1 | 1.034 | 0.963 |
| 25 | 3 | 2 | 0.970 | 0.970 |
| 27 | 3 | 2 | 0.970 | 0.970 |
| 40 | 3 | 2 | 0.975 | 0.975 |
| 55 | 2 | 2 | 0.982 | 0.980 |
| 70 | 2 | 2 | 0.986 | 0.983 |
| 85 | 2 | 2 | 0.989 | 0.985 |
