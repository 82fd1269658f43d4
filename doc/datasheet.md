# mongmrc datasheet

mongmrc is a hard-macro channel filter for the zero-IF receiver of a short-range medical radio, on SKY130 at 1.8 V. It is a fully differential 4th-order Butterworth low-pass with a 1.00 MHz corner and 0 dB gain, made of two cascaded Active-Gm-RC biquads, the high-Q section first. In each section the op-amp runs as an open-loop integrator, so its unity-gain frequency wu is one of the filter's components (Advanced Analog Filters for Telecommunications, Section II). Two static trim words, shared by both sections, hold the corner within 5% at every corner when the part is trimmed at its supply and temperature of use: the 3-bit Miller word tcc sets wu and with it the corner, and the 4-bit C1 word tc1 sets the shape. A power-down pin and a clamp one-shot give a defined wake-up, so the radio can duty-cycle the filter between packets.

```
            tc1[3:0]  tcc[2:0]                   tc1[3:0]  tcc[2:0]
                |        |                           |        |
 inp/inn --> biquad 1, Q = 1.307 ---- midp/midn ---> biquad 2, Q = 0.541 --> outp/outn
             ota + cmfb, c1 bank, cc bank            ota + cmfb, c1 bank, cc bank
                  ^                                       ^
 ibias, pd --> bias: mirrors, power-down switches, clamp one-shot
 vcm --------> both CMFB loops (gates only)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input at vcm +-0.1 V, source at most 50 ohm per side |
| outp, outn | output | differential output at vcm |
| vcm | input | common-mode reference at vdd/2, drives gates only |
| ibias | input | reference current, 10 uA at 27 C and proportional to absolute temperature, sunk into the macro |
| pd | input | power-down, active high |
| tc1[3:0] | input | shape trim, binary, more C1 as the code rises, nominal 7 |
| tcc[2:0] | input | corner trim, thermometer-decoded inside the macro, Miller capacitance 1.072 times larger at each code, nominal 3 |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V, 1.80 V typical |
| Temperature | -20 to 85 C |
| Process | SKY130 tt, ss and ff, with res_high_po and MIM capacitors at their own corners |
| Output load | at least 50 kohm differential, at most 2 pF per side |
| Input swing | 0.8 Vppd at 100 kHz for the HD3 rows; a 0.8 Vppd tone compresses by more than 1 dB above about 320 kHz (see below) |

CI runs every bench at five corners:

| Corner | Transistors | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |
| ff_hot | ff | 1.98 V | 85 C | low |

`make crossings` adds ten crossings outside CI, with the supply at its other ends, the passives against the transistors, and typical transistors with R and C high and low at -20 and 85 C (doc/crossings.md).

## Results

The table is written by tcl/readme_table.tcl from a whole signoff run, the clean-clone CI run of 2026-12-24 (10.2 minutes on 8 cores, exit 0, mongmrc_ota SIGNOFF PASS, mongmrc SIGNOFF OPEN with swing_700k open and marked out of reach). The status column says "schematic" for every transistor figure, because the banks, the Miller decoder and the bias block are schematics. The op-amp with its CMFB (mongmrc_ota) is simulated from its extracted layout in every filter bench. The fourth-release signoff run, make crossings, make trim-map and make model-table named elsewhere in this datasheet ran on the same netlists, and the signoff run's figures equal those of the CI run.

<!-- results table: written by tcl/readme_table.tcl from the signoff run's spec/table.md -->
Every figure below comes from one whole signoff run (`make test`) at all five corners. mongmrc_ota is simulated from its extracted layout (capacitance only) and the banks, the Miller decoder and the bias block from their schematics, which the table's status calls the schematic. The model row compares the SystemVerilog model, with its parameters from block runs at the same corner, against transistor runs of the whole filter. Verdict of that run: OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Corner frequency at nominal codes, typical corner | at least 0.95, at most 1.05 | 1.0269 | MHz | tt | 1.0269 | 1.0269 | met on the schematic |
| In-band tone gain in a transient after power-down release, trimmed | at least -0.5, at most 0.5 | -0.10622 | dB | ff_cold | -0.10622 | -0.05097 | met on the schematic |
| 4 MHz tone rejection in the same transient | at least 40 | 45.204 | dB | ff_hot | 45.204 | 48.858 | met on the schematic |
| Corner frequency after trim, extracted core | at least 0.95, at most 1.05 | 0.96591 | MHz | tt | 0.96591 | 1.0256 | met on the schematic |
| Passband peaking after trim | at most 0.5 | 0.096408 | dB | ff_hot | 0 | 0.096408 | met on the schematic |
| Attenuation at 4 MHz after trim | at least 40 | 45.819 | dB | ff_hot | 45.819 | 48.601 | met on the schematic |
| Input-referred noise, 1 kHz to 1 MHz, from .noise | at most 60 | 54.345 | uVrms | ss_hot | 42.926 | 54.345 | met on the schematic |
| HD3 at 0.8 Vppd and 100 kHz | at most -50 | -52.446 | dBc | ff_cold | -63.463 | -52.446 | met on the schematic |
| Power-down release to output common mode within 10 mV of final | at most 5 | 1.5836 | us | ss_hot | 1.2338 | 1.5836 | met on the schematic |
| Supply current in power-down, bench reference excluded | at most 2 | 1.3065 | uA | ff_hot | 1.3065 | 1.3065 | met on the schematic |
| Supply power, active, no signal | at most 2 | 1.6752 | mW | tt | 1.6752 | 1.6752 | met on the schematic |
| Op-amp phase margin with its in-circuit load, worst biquad and Miller code | at least 60 | 74.344 | deg | ff_cold | 74.344 | 82.341 | met on the schematic |
| Common-mode loop phase margin, worst biquad | at least 60 | 66.468 | deg | ff_hot | 66.468 | 72.607 | met on the schematic |
| Model against transistors on corner frequency, worst of three code pairs | at most 3 | 0.4714 | % | ff_cold | 0.24167 | 0.4714 | met on the schematic |
| Corner frequency at nominal codes, before trim | at least 0.95, at most 1.05 | 1.2548 | MHz | ff_hot | 0.83256 | 1.2548 | missed on the schematic (stretch) |
| Output offset from mismatch before trim, mean and 3 sigma | at least -10, at most 10 | -7.6225 | mV | tt, 3sigma of 30 samples | -7.6225 | 7.4302 | met on the schematic (stretch) |
| HD3 at 0.8 Vppd and 100 kHz, stretch | at most -60 | -52.446 | dBc | ff_cold | -63.463 | -52.446 | missed on the schematic (stretch) |
| Output common mode within 10 mV after 0.1 V input and 50 mV vcm steps, trimmed | at most 5 | 0.555 | us | ss_cold | 0.5 | 0.555 | met on the schematic |
| Compression of a 0.8 Vppd tone at 700 kHz against 0.08 Vppd, trimmed | at most 1 | 7.6538 | dB | ff_cold | 4.2305 | 7.6538 | missed on the schematic |
| Bias currents within 2% of final after power-down release, block alone | at most 1 | 0.28832 | us | ss_cold | 0.20463 | 0.28832 | met on the schematic |
| Op-amp DC gain with its in-circuit load, worst section | at least 60 | 70.73 | dB | ff_hot | 70.73 | 71.669 | met on the schematic |
| Smallest Vds above Vdsat of the tail and every mirror, reference 1.3 times, input common mode 0.1 V low | at least 80 | 93.319 | mV | ss_hot | 93.319 | 291.22 | met on the schematic |
| Corner reached by the trim procedure on the transistors | at least 0.95, at most 1.05 | 0.966 | MHz | tt | 0.966 | 1.0256 | met on the schematic |
| Shape code picked by the trim search | at least 0, at most 15 | 2 |  | ss_hot | 2 | 11 | met on the schematic (stretch) |
| Corner code picked by the trim search | at least 0, at most 7 | 1 |  | ss_cold | 1 | 6 | met on the schematic (stretch) |
| Gain at 700 kHz after trim, Butterworth -0.24 dB within 0.25 dB | at least -0.49, at most 0.01 | -0.014205 | dB | ff_hot | -0.39157 | -0.014205 | met on the schematic (stretch) |
| Lowest corner frequency the trim reaches with a Butterworth shape | at most 0.97 | 0.94996 | MHz | ff_hot | 0.88495 | 0.94996 | met on the schematic |
| Highest corner frequency the trim reaches with a Butterworth shape | at least 1.03 | 1.0463 | MHz | ss_cold | 1.0463 | 1.565 | met on the schematic |
| Largest corner ratio between adjacent Miller codes, each at its best-shaped C1 code | at most 8.5 | 7.8315 | % | ss_cold | 7.4224 | 7.8315 | met on the schematic |
<!-- end of results table -->

The model row compares the real-number model with the transistors on the -3 dB frequency at the nominal codes (7, 3) and both ends of the code ranges (0, 0 and 15, 7). Every other row is a transistor figure. `make model-table` also ran the model bench at the ten crossings, where the model stays within 0.40% of the transistors (tt_cold_rc_low), and doc/model_code_table.md holds the model's corner at every code pair. Through the trim procedure every model table, at the five corners, the ten crossings and three mismatch draws at tt, trims to between 0.968 and 1.035 MHz.

## Trim

The corner of the cascade follows wu = gm1/Cc almost alone, and wu moves with process and temperature, so every part is trimmed. At nominal codes the corner spreads from 0.83 to 1.25 MHz over the five corners with the PTAT reference (doc/trim_table.md). Each section's Miller bank is a fixed part plus seven MIM units on the thermometer lines of one decoder, and each code multiplies Cc by 1.072 (a span of 1.63 from code 0 to code 7). The C1 bank is a fixed part plus four binary units. Well-shaped code pairs at one Miller code lie within about 1% of each other, so tc1 fixes the shape and tcc the corner.

The trim procedure (tcl/trim.tcl) picks both codes from two measured figures of the part, its -3 dB frequency and its gain at 700 kHz, whose Butterworth value is -0.24 dB:

1. Measure at the nominal codes (tc1 = 7, tcc = 3).
2. Step tcc from the corner error, with the corner going as 1/Cc(tcc) and each code multiplying Cc by the same ratio, and move tc1 by one code per Miller step to keep the shape.
3. Set tc1 from the 700 kHz gain error, at about 0.3 dB per C1 code, and refine it once from the slope between the two readings.
4. Measure the chosen Miller code's neighbour towards 1.00 MHz and keep the nearer, since a shape error biases the first corner reading.

It takes at most five measurements and never measures a pair twice. The func, noise, hd3, swing and cmstep benches trim the part this way, and the trimproc bench reports it at every corner (results table). The trim bench keeps the full sweep of all 128 code pairs as the reference.

In the signoff run of the results table the largest corner step between adjacent Miller codes, each at its best-shaped C1 code, is 7.83% (ss_cold), so a part whose corner falls between two codes trims to within about 3.9%. The trimmed corners lie between 0.966 and 1.026 MHz, and the trim reaches below 0.950 MHz and above 1.046 MHz at every corner. make crossings gives the same at all ten crossings (steps of 7.41 to 7.79%, trimmed corners 0.974 to 1.023 MHz). The trim map (`make trim-map`, doc/trim_map.md, op-amp extracted) repeats the full sweep from -20 to 85 C at four conditions. The trimmed corner stays between 0.965 and 1.034 MHz at every temperature. A part trimmed once at 27 C and kept at its codes moves to 0.939 to 1.020 MHz over the same range, with the largest drift at tt and -20 C. The trim map holds each condition's supply fixed, and at fixed codes the corner also rises with the supply: at the nominal codes by 3.5 to 5.0% from 1.62 to 1.98 V, op-amp extracted (ff, R and C low, 85 C: 1.212 MHz at ff_hot_1v62 in make crossings, 1.255 MHz at ff_hot in the signoff run; ss, R and C high, -20 C: 0.833 MHz at ss_cold in the signoff run, 0.874 MHz at ss_cold_1v98 in make crossings). So the 5% holds for a part trimmed at its supply and temperature of use, and a part trimmed once and kept at its codes can leave it.

## Power-down and wake-up

With pd high every mirror gate is pulled to its rail, the stage-2 headers open and each stage-2 gate is tied to its own output, so the Miller capacitors keep their charge. The supply current is 1.31 uA at ff_hot (results table). When pd falls, a one-shot made of a poly resistor, a MIM capacitor and a Schmitt trigger holds the clamp for 1.12 to 1.91 us (wake bench of the CI run, bias from its schematic), shorting outp to outn and mp to mn. The common-mode loop stays closed while the clamp holds, so the clamp interval also settles the output common mode. Right after pd falls the outputs jump up, to 1.76 V at ff_hot in the wake plot, and the loop brings them back to their final level before the clamp lets go. The clamp never touches vcm. The wake bench releases pd at the largest codes (tc1 = 15, tcc = 7), once with the input common mode 0.1 V high and once 0.1 V low. The output common mode is within 10 mV of its final value 1.23 to 1.58 us after release at the five corners, and at most 2.33 us after release at the ten crossings (ff_hot_rc_high). At release it lies 2 to 38.6 mV from its final value, and it settles after release with a time constant of 0.29 to 0.47 us.

## Linearity against frequency

Each op-amp input carries vx = vout*w/wu, and stage 1 must steer the Miller current, so the largest linear input falls with frequency. The table comes from `make linearity` (doc/linearity.md), a transistor run at tt with the op-amp extracted and the filter trimmed.

| Tone, 0.8 Vppd | 200 kHz | 300 kHz | 400 kHz | 500 kHz | 600 kHz | 700 kHz | 800 kHz |
|---|---|---|---|---|---|---|---|
| Compression (dB) | 0.12 | 0.74 | 2.05 | 3.52 | 4.90 | 6.14 | 7.01 |
| HD3 (dBc) | -37.2 | -28.3 | -24.6 | -23.2 | -23.0 | -24.0 | -25.6 |

A 0.8 Vppd tone stays within 1 dB of the small-signal gain up to about 320 kHz. At 700 kHz the compression is 1.86 dB at 0.4 Vppd, 2.89 dB at 0.5 Vppd and 3.99 dB at 0.6 Vppd, so the input for 1 dB of compression there lies below 0.4 Vppd. In the third release, with stage 1 at 151 uA, 0.8 Vppd held 1 dB up to about 560 kHz. Stage 1 was re-sized to 80 uA at gm/Id 17 to meet the headroom row at ss_hot with the reference 1.3 times high and the input common mode 0.1 V low.

The specification's HD3 row holds at 100 kHz. The project's 700 kHz compression row (swing_700k, at most 1 dB for 0.8 Vppd) is not met.

## Plots

The plots are drawn by `make plots` (tcl/plots.tcl with gnuplot) from the run folders of the same clean-clone CI run, with mongmrc_ota extracted and the other cells from their schematics, apart from the trim map, which `make trim-map` draws.

![Trimmed response at the five corners](plots/response.png)

Trimmed differential gain at the five corners, each at the codes its trim search picked (trim bench of the whole run, transistors).

![Input-referred noise density](plots/noise.png)

Input-referred noise density of the whole filter at the trimmed codes, from .noise (noise bench of the whole run, transistors).

![Wake-up transient](plots/wake.png)

Output common mode and clamp after power-down release at tc1 = 15 and tcc = 7 with the input common mode 0.1 V high (wake bench of the whole run, transistors).

![Trim map](plots/trim_map.png)

Trimmed corner against temperature at four conditions, and the corner of a part trimmed at 27 C and kept at its codes (`make trim-map`, full trim sweep at every point, transistors with the op-amp extracted).

![Drawn op-amp](mongmrc_ota_layout.png)

mongmrc_ota with its CMFB as drawn by layout/mongmrc_ota.tcl after the re-sizing, 16,432 um2 by the LVS check of `signoff run signoff/mongmrc_ota.toml`, which is newer than the whole run (`make layout-png` from the built GDS).

## Not yet met

- swing_700k: a 0.8 Vppd tone at 700 kHz compresses by 4.23 to 7.65 dB over the five corners against 1 dB, because stage 1 of section 2 slews. The row is marked out of reach with three recorded attempts (doc/failures.md). The stage-1 tail went from 151 to 80 uA for the headroom row, which made it worse than in the third release (1.15 to 2.63 dB). The lever is a class-AB or adaptively biased first stage.

The pending list (signoff/pending) holds every open item with its reason and best figure.
