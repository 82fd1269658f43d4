# mongmrc

mongmrc is a hard-macro channel filter for the zero-IF receiver of a short-range medical radio. It is a fully differential 4th-order Butterworth low-pass with a 1.00 MHz corner and 0 dB gain, on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). Two Active-Gm-RC biquads are cascaded, the high-Q section first. In each one the op-amp runs as an open-loop integrator, so its unity-gain frequency is a filter component (Advanced Analog Filters for Telecommunications, Section II). Two static trim words, shared by both sections, hold the corner within 5% at every corner when the part is trimmed at its supply and temperature of use: a 4-bit C1 bank sets the RC product and the shape, and a 3-bit Miller bank sets the op-amp unity-gain frequency and with it the corner. A power-down pin and a one-shot clamp give a defined wake-up, so the radio can duty-cycle the filter between packets.

```
            tc1[3:0]  tcc[2:0]                   tc1[3:0]  tcc[2:0]
                |        |                           |        |
 inp/inn --> biquad 1, Q = 1.307 ---- midp/midn ---> biquad 2, Q = 0.541 --> outp/outn
             ota + cmfb, c1 bank, cc bank            ota + cmfb, c1 bank, cc bank
                  ^                                       ^
 ibias, pd --> bias: mirrors, power-down switches, clamp one-shot
 vcm --------> both CMFB loops (gates only)
```

The op-amp with its CMFB is drawn in Magic and every filter bench simulates it from its extracted layout. The banks, the Miller decoder and the bias block are still schematics with estimated wire loads.

## Results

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

The run behind this table is a clean-clone CI run (`.ci/run` with an empty HOME on a fresh clone) on 2026-12-24. It took 10.2 minutes on 8 cores and exited 0: 256 measurement and model tests passed with no listed miss, mongmrc_ota ended SIGNOFF PASS (DRC, LVS, extraction, ota_margin 78.7 to 86.0 deg at five corners, the planted layout fault caught) and mongmrc SIGNOFF OPEN (22 of 23 spec items met, both planted circuit faults caught), whose one open row, swing_700k, is on the pending list marked out of reach. The trim benches, the trim table and the plots come from the same run.

## Design

Each section is an inverting Active-Gm-RC biquad with R1 = R2 = 8 kohm (res_high_po), C1 floating between the op-amp inputs and the Miller capacitors of the op-amp as the second integrating element. The op-amp's output resistance into R2 and the next stage is part of the design, so the sections are sized from the in-circuit relations, with k = 1 + Zo*sum(G) and the right-half-plane zero of R2 at gm2*R*wu.

The op-amp is a two-stage Miller amplifier. The sizing figures in this paragraph come from block runs of the op-amp at tt on the schematic. Its nfet_01v8_lvt input pair (66/2) runs at gm/Id near 17 with gm1 = 0.65 mS on an 80 uA tail. That inversion level is a compromise: a lower one leaves the tail too little room at ss_hot with the input common mode 0.1 V low, and a higher one costs HD3 in section 2 at ff_cold. The tail (320/1) mirrors a 40/1 ib1 diode at 0.25 uA/sq, so its Vdsat stays near 80 mV at ss_hot. The pfet_01v8_lvt loads (160/1 with 3.3 kohm source degeneration, Gm near 0.32*gm1) take their gates from the CMFB, which senses the outputs through two 200 kohm resistors, so one common-mode loop runs through both stages. The sense inputs are ports of their own (sensep, sensen), which the top level joins to the outputs, so that a bench can break the whole common-mode loop at the op-amp outputs. The CMFB pair is unequal on purpose: its sense side takes a quarter of the 40 uA tail, so the loads can reach four times their working current while the outputs slew back after power-down release. A 5.5 kohm resistor between its split tails sets the common-mode crossing below the pole of the diode node that drives the load gates. Stage 2 is a pfet_01v8_lvt common source (160/1) on nfet_01v8 mirror sinks of 160 uA per side in section 1 and 150 uA in section 2, behind a pfet_01v8 power-down header. A res_high_po nulling resistor sits between each stage-1 output and its Miller bank.

The Miller bank sets the corner and the C1 bank the shape. Each Miller bank is a fixed MIM part plus seven units, switched on the stage-1 side by the seven thermometer lines of one static decoder (mongmrc_decoder), and every unit is sized so that each code multiplies Cc by the same 1.072. Computed from the kit's MIM area and perimeter capacitance at tt, section 1 runs from 29.4 pF at code 0 to 47.8 pF at code 7 (a span of 1.63) and section 2 from 74.8 to 121.8 pF. A corner that falls between two codes is therefore at most about 3.7% from one of them. The C1 banks are a fixed part plus four binary units behind transmission gates, 15.6 pF plus 1.50 pF a code in section 1 and 0.409 times that in section 2, so that code 0 keeps the shape at the highest wu with R and C high and code 15 at the lowest wu with R and C low. Both bank types are one parameterised sheet each, and the sections pass their own sizes from spice/mongmrc_biquad.spice. In the CI run under Results (five corners, op-amp extracted, the other cells from their schematics) the largest corner step between adjacent Miller codes is 7.83% (ss_cold), the trim reaches 0.950 MHz or lower and 1.046 MHz or higher at every corner, and the trimmed corner lies between 0.966 and 1.026 MHz. make crossings on the same netlists (op-amp extracted, the other cells from their schematics) meets both reach rows and the step row at all ten crossings (doc/crossings.md).

The bias block mirrors ibias into each section's stage-1 and stage-2 currents. In power-down every mirror gate goes to its rail, the stage-2 header opens and each stage-2 gate is tied to its own output, so the Miller capacitors keep their working charge. At release a one-shot (poly resistor, MIM capacitor, Schmitt trigger) holds the clamp for 1.12 (ff_cold) to 1.91 us (ss_cold) in the wake bench of the CI run under Results (bias from its schematic). The clamp shorts outp to outn and mp to mn, so the filter starts from a zero differential state, while the common-mode loop stays closed and settles during the clamp. It never touches vcm.

## Layout

The op-amp with its CMFB is drawn by layout/mongmrc_ota.tcl with Magic's own device generators, placed and wired by coordinates. The LVS check of a `signoff run signoff/mongmrc_ota.toml` on the re-sized op-amp gives its area as 16,432 um2. In the CI run under Results that configuration ended SIGNOFF PASS, with a worst ota_margin of 78.7 deg at ff_cold (extracted). The input pair is a common-centroid ABBA row with dummies above its tail row, the loads are interdigitated with their degeneration resistors side by side, and the 200 kohm sense resistors are interleaved segments. The CMFB pair, its tails and its diodes are each drawn B A B A B at their 3:1 ratio, the larger side as three units and the smaller as two, and the pair has dummies at both ends. The tails share the row of the stage-2 sinks, because the tail row has no room left, and the diodes sit beside the small PMOS switches. A p+ ring round the NMOS group is the only substrate tie and an n-well ring on vdd surrounds the PMOS group. signoff/mongmrc_ota.toml checks DRC, LVS and extraction and runs the ota bench on the extracted netlist, and a planted missing via on one input-pair unit must fail LVS. The gp/gn, mp/mn and outp/outn runs are of equal length within a few um but are not strict mirror images.

![mongmrc_ota layout](doc/mongmrc_ota_layout.png)

![mongmrc_ota sheet](doc/mongmrc_ota_sheet.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input at vcm +-0.1 V, source at most 50 ohm per side |
| outp, outn | output | differential output at vcm, load at least 50 kohm differential and at most 2 pF per side |
| vcm | input | common-mode reference at vdd/2, drives gates only |
| ibias | input | reference current, 10 uA at 27 C and proportional to absolute temperature, sunk into the macro |
| pd | input | power-down, active high |
| tc1[3:0] | input | shape trim, binary, more C1 as the code rises, nominal 7 |
| tcc[2:0] | input | corner trim, thermometer-decoded inside the macro, Miller capacitance 1.072 times larger at each code, nominal 3 |

The largest input that stays linear falls with frequency, because each op-amp input carries vx = vout*w/wu and stage 1 must steer the Miller current. From `make linearity` (doc/linearity.md: tt, trimmed, op-amp extracted and the other cells from their schematics, on the netlists of the CI run under Results), a 0.8 Vppd tone stays within 1 dB of the small-signal gain up to about 320 kHz, and at 700 kHz even 0.4 Vppd compresses by 1.86 dB. The re-sizing of stage 1 for headroom (80 uA at gm/Id 17) cost this range, and the specification binds linearity at 100 kHz only (HD3 row).

| Tone, 0.8 Vppd | 200 kHz | 300 kHz | 400 kHz | 500 kHz | 600 kHz | 700 kHz | 800 kHz |
|---|---|---|---|---|---|---|---|
| Compression (dB) | 0.12 | 0.74 | 2.05 | 3.52 | 4.90 | 6.14 | 7.01 |
| HD3 (dBc) | -37.2 | -28.3 | -24.6 | -23.2 | -23.0 | -24.0 | -25.6 |

The specification's HD3 row holds at 100 kHz. The 700 kHz row (swing_700k, at most 1 dB) is the project's own, and it stays on the pending list marked out of reach.

## Cells

| Cell | Source | Contents |
|---|---|---|
| mongmrc_ota | xschem/mongmrc_ota.sch, layout/mongmrc_ota.tcl | two-stage Miller op-amp with nulling resistors, clamp switches and power-down switches, drawn with its CMFB |
| mongmrc_cmfb | xschem/mongmrc_cmfb.sch | resistive common-mode sense and degenerated error amplifier on the stage-1 loads |
| mongmrc_c1bank | xschem/mongmrc_c1bank.sch | fixed part plus four binary MIM units behind transmission gates, floating between the op-amp inputs, with device sides and switch widths as parameters |
| mongmrc_ccbank | xschem/mongmrc_ccbank.sch | fixed part plus seven MIM units on thermometer lines, switched on the stage-1 side, with each unit's side and switch as parameters |
| mongmrc_decoder | xschem/mongmrc_decoder.sch | static CMOS decoder from tcc[2:0] to the seven thermometer lines, one for the macro |
| mongmrc_bias | xschem/mongmrc_bias.sch | reference mirror, per-section currents, power-down switches, clamp one-shot |
| mongmrc_biquad1, mongmrc_biquad2 | spice/mongmrc_biquad.spice | one section each: op-amp, R1, R2, both banks, estimated wire loads, with the stage-2 drains, the join of R2 and the next stage, and the sense inputs as ports of their own |
| mongmrc_core | spice/mongmrc.spice | bias, decoder, both sections and the wire loads between them, with each section's drains, join and sense apart for the loop bench |
| mongmrc | spice/mongmrc.spice | the macro: mongmrc_core with drain, join and sense of each section on one net |
| mongmrc (model) | model/mongmrc.sv | real-number SystemVerilog model of both sections, run in Icarus, with its testbench model/mongmrc_tb.sv |

## Benches

Every bench drives the filter through 50 ohm per side with real edges, feeds vcm from vdd/2 through 1 kohm and ibias, 10 uA at 27 C and proportional to absolute temperature, from a separate supply, and loads the output with 25 kohm and 2 pF per side. Benches that need a trimmed filter run the trim procedure of tcl/trim.tcl themselves, as a tester would, with one AC run for each code pair it asks for (at most five), and log the kept codes in bench.log. Only the trim bench sweeps all 128 code pairs.

| Bench | What it does | Figures |
|---|---|---|
| ac | AC at nominal codes | f3db_mhz |
| trim | AC at all 128 code pairs, picks the pair nearest 1 MHz with a good shape, and the largest corner ratio between adjacent Miller codes, each at the C1 code whose gain at 0.7 times its own corner lies nearest the Butterworth -0.24 dB | f3db_mhz, peaking_db, atten_4mhz_db, gain_700k_db, code_c1, code_cc, f3db_untrimmed_mhz, f3db_lowest_mhz, f3db_highest_mhz, step_max_pct |
| trimproc | the trim procedure of tcl/trim.tcl, one AC run for each code pair it asks for | measurements, f3db_mhz, gain_700k_db, code_c1, code_cc |
| func | pd released at 1 us with 0.2 Vppd tones at 200 kHz and 4 MHz, trimmed | gain_db, reject_db |
| noise | .noise from 1 kHz to 1 MHz, trimmed, each op-amp's input noise at 100 kHz, and the largest shares of the noise power by device | irn_uvrms, en_nv, en1_nv, en2_nv |
| hd3 | 0.8 Vppd at 100 kHz, trimmed | hd3_dbc |
| swing | 0.8 and 0.08 Vppd at 700 kHz, trimmed | compress_700k_db, hd3_700k_dbc |
| wake | pd released at tc1 = 15 and tcc = 7, once with the input common mode 0.1 V high and once 0.1 V low, the worse run reported: settling, clamp time, output common mode at clamp release against final, and the time constant after release | t_wake_us, clamp_us, cm_release_mv, tau_us |
| pd | pd raised during a 0.8 Vppd tone, vdd current averaged 20 to 50 us later | ipd_ua |
| power | no signal | power_mw |
| loop | on mongmrc_core: the op-amp's own gain in the closed sections at every Miller code, the whole common-mode loop by double injection between the stage-2 drains and the join of sense, R2 and the next stage at Miller codes 0 and 7, the inner loop through R2 and the tail with the sense held, operating points. Then, on mongmrc with the reference 1.3 times and both inputs 0.1 V below vcm, the smallest Vds - Vdsat of the op-amp tails, sinks, loads and CMFB tails and of the bias mirrors | pm_dm_deg, pm_cm_deg, cm_inner, wu1_mhz, wu2_mhz, headroom_mv |
| cmstep | trimmed and active, the input common mode steps 0.1 V up and back and 0.1 V down and back, then vcm by 50 mV, 15 us apart | t_cm_us, cm_excursion_mv |
| offset | operating point, 30 mismatch samples | vos_mv, stage common modes and stage-2 currents |
| ota | the op-amp alone in each section's network and load with the real banks at Miller codes 0, 3 and 7 (also the bench of signoff/mongmrc_ota.toml) | pm_deg, wu, Zo and margin per section at code 3, a0_db |
| bias | the bias block alone through a power-down release | currents, clamp_us, tbias_us |
| model | block runs of both op-amps in their sections (each Miller code), both C1 banks (each code) and the kit resistors, then the model in Icarus and a transistor AC of the filter at code pairs (tc1, tcc) = (7, 3), (0, 0) and (15, 7) | f3db_error_pct (worst of the three), f3db_nominal_mhz (the model at 7, 3) |

## Model

model/mongmrc.sv holds the two sections as their in-circuit equations, on the differential half circuit. Each op-amp is a Miller integrator with its own gm1, Cc and DC gain, followed by stage 2 as a Thevenin source behind Zo. The model forms k = 1 + Zo*sum(G) itself from R2, the next stage, the 200 kohm sense pair and the macro load, so every op-amp parameter is read unloaded. The state is integrated by RK4 at 0.1 ns, and the response comes from a DFT of the impulse response, 12 us long. The model prints the same figures as the transistor sweep: g0_db, f3db_hz, peaking_db, atten_4mhz_db and gain_700k_db.

```
iverilog -g2012 -o mongmrc.vvp model/mongmrc.sv
vvp -n mongmrc.vvp +params=FILE +tc1=7 +tcc=3
```

The parameter file has one `name value` line for each parameter, in SI units, and `#` starts a comment. A missing, repeated, unknown or non-numeric entry stops the run with an error. The model bench writes the file from its block runs at the corner in hand (mongmrc_parameters.txt in its run folder).

| Parameter | Meaning | Read from |
|---|---|---|
| r_ohm, sense_ohm, r_end_f | R1 = R2, CMFB sense resistor, end capacitance of R1 and R2 | the kit resistors (res_high_po 2.85/69 and 0.69/424) |
| source_ohm, load_ohm, load_f, mid_f, x_wire_f | 50 ohm source, 25 kohm and 2 pF load with 40 fF output wiring, 100 fF between the sections, 30 fF at each op-amp input | the fixture, the biquad and the top level |
| sN.gm1_s | stage-1 transconductance into an AC short across mp and mn | op-amp in its section, nominal Miller code |
| sN.c1_f.C, sN.c1_ohm.C | C1 bank, single-ended equivalent, and its switch resistance | bank driven differentially, every code |
| sN.cc_f.M | Miller bank, per side | bank current in circuit, every code |
| sN.cin_f.M | op-amp input capacitance, single-ended | op-amp in its section |
| sN.a0.M, sN.gm2_s.M | DC gain, and gm2 from the open-circuit gain in band | open-circuit gain av |
| sN.zo_ohm.M, sN.ro_ohm.M | output resistance at 1 MHz and at DC | output impedance zo |
| sN.pole_hz.M | stage-2 pole, unloaded, placed as output capacitance | phase of zo at 10 MHz |
| sN.zero_s.M | time constant of the Miller zero that the nulling resistor leaves, positive in the right half plane | phase of av at 1 MHz |

N is the section, C the C1 code and M the Miller code. av and zo come from vo = av*vx + zo*io with two excitations of the op-amp in its section's network (extracted mongmrc_ota, fed by mongmrc_bias), as in the ota bench. Note that the open-circuit gain in band is gm1/(s*Cc) times gm2*Zo, and in the model bench's block runs of the CI run under Results at tt and ff_hot (extracted op-amp, bias from its schematic) gm2*Zo is 0.977 to 0.978 at Miller code 3, so gm1/Cc alone overstates wu by about 2.3%.

`make model-test` runs the testbench. It writes an ideal Butterworth parameter set (Zo near 0, no parasitics), checks the corner at 1 MHz within 0.1% and the shape against the Butterworth magnitude, then doubles C1 and Cc through code 15 and Miller code 7 and checks 0.5 MHz.

## Running

The project needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog 13, Tcl 8.6 with tcltest, GNU make and `signoff`, the project's sign-off command, with the SKY130 kit under PDK_ROOT. `make` netlists every schematic into build/xschem and draws the op-amp into build/layout.

```
make ac      # the filter's main bench: AC at nominal codes, typical corner
make test    # measurement tests, the op-amp's and the filter's signoff at all five corners, then the pending list
make model-test  # the model's testbench
make trim-map    # the trim map outside CI, 36 full trim sweeps
```

`make bench BENCH=trim CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which installs what it needs and calls `make test`.

Only a signoff run whose last line is SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN, and signoff/pending lists every item that is not met or not built yet, with its reason.

## Planted faults

Each planted fault is a patch that the signoff run applies to a copy of the project, and the row it names must then fail.

| Patch | Slip | Row that must fail |
|---|---|---|
| tests/faults/section2_miller_bank.patch | section 2 takes the Miller bank of section 1 | function_tt |
| tests/faults/section1_feedback_length.patch | section-1 feedback resistors 49 um long instead of 69 um, which the model's parameters do not see | model_agreement |
| tests/faults/ota_layout_contact.patch | the drain via of one input-pair unit left out of the op-amp layout (signoff/mongmrc_ota.toml) | lvs |

## Documents

- doc/datasheet.md: the datasheet, with ports, operating conditions, the results table, the trim procedure, wake-up, linearity and plots (doc/plots, drawn by `make plots` from a whole run).
- doc/design_review.rst: the review findings DR1 to DR9 and later cases, each with its test and current result.
- doc/failures.md: design failures met on the way, with cause and fix.
- doc/trim_table.md: the trim codes and reach per corner, written by `make trim-table` from the last whole run.
- doc/model_code_table.md: the model's -3 dB frequency at all 128 code pairs at every corner and crossing, and at three mismatch draws at tt, with the full sweep's and the trim procedure's picks, written by `make model-table`. The same target writes the model's trim-procedure cases into tests/cases/trim_tables. make linearity stays on transistors, since the model has no slew limit.
- doc/linearity.md and doc/crossings.md: records of the runs that CI leaves out (`make linearity`, `make crossings`), as they were run.
- doc/trim_map.md and doc/plots/trim_map.png: the trim map, written by `make trim-map` outside CI. The trim bench sweeps all 128 code pairs from -20 to 85 C in 15 C steps and at 27 C, at four conditions (extra/trim_map.toml): ss with R and C high at 1.62 V, ff with R and C low at 1.98 V, tt at 1.80 V, and tt with R and C high at 1.80 V. Each condition gets the codes picked at each temperature, the trimmed corner, and the corner of a part trimmed at 27 C. `make trim-map MAP_TEMPS="25 27" MAP_CONDITIONS=tt_rc_typical` runs fewer points. The committed files come from the whole map, 36 runs with mongmrc_ota extracted and the other cells from their schematics.
- doc/mongmrc_ota_sheet.png and doc/mongmrc_ota_layout.png: the op-amp sheet and its layout, drawn by `make schematic-png` and `make layout-png`.

`make crossings` runs every corner bench at ten more crossings (extra/mongmrc_extra.toml): fast and hot at 1.62 V, slow and cold at 1.98 V, slow and cold at 1.62 V with R and C low (the shortest one-shot interval), fast and hot at 1.98 V with R and C high, slow and fast transistors with typical passives, and typical transistors at 1.80 V with R and C both high or both low, at -20 C and at 85 C. doc/crossings.md records all ten, with mongmrc_ota extracted and the other cells from their schematics.
