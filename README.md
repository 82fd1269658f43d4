# mongmrc

mongmrc is a hard-macro channel filter for the zero-IF receiver of a short-range medical radio. It is a fully differential 4th-order Butterworth low-pass with a 1.00 MHz corner and 0 dB gain, on SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). Two Active-Gm-RC biquads are cascaded, the high-Q section first. In each one the op-amp runs as an open-loop integrator, so its unity-gain frequency is a filter component (Advanced Analog Filters for Telecommunications, Section II). Two static trim words, shared by both sections, hold the corner within 5% at every corner: a 4-bit C1 bank sets the RC product and the shape, and a 3-bit Miller bank sets the op-amp unity-gain frequency and with it the corner. A power-down pin and a one-shot clamp give a defined wake-up, so the radio can duty-cycle the filter between packets.

```
            tc1[3:0]  tcc[2:0]                   tc1[3:0]  tcc[2:0]
                |        |                           |        |
 inp/inn --> biquad 1, Q = 1.307 ---- midp/midn ---> biquad 2, Q = 0.541 --> outp/outn
             ota + cmfb, c1 bank, cc bank            ota + cmfb, c1 bank, cc bank
                  ^                                       ^
 ibias, pd --> bias: mirrors, power-down switches, clamp one-shot and replica
 vcm --------> both CMFB loops (gates only)
```

This is the first cut on transistors. Every analog block is a schematic, and no block is drawn yet.

## Design

Each section is an inverting Active-Gm-RC biquad with R1 = R2 = 8 kohm (res_high_po), C1 floating between the op-amp inputs and the Miller capacitors of the op-amp as the second integrating element. The op-amp's output resistance into R2 and the next stage is part of the design, so the sections are sized from the in-circuit relations, with k = 1 + Zo*sum(G) and the right-half-plane zero of R2 at gm2*R*wu.

The op-amp is a two-stage Miller amplifier. Its nfet_01v8_lvt input pair (44/3) runs at gm/Id near 9.5 with gm1 = 0.73 mS on a 151 uA tail, so that stage 1 can steer the Miller current high in the band. The pfet_01v8_lvt loads (160/1 with 3.3 kohm source degeneration, Gm near 0.32*gm1) take their gates from the CMFB, which senses the outputs through two 200 kohm resistors, so one common-mode loop runs through both stages. Stage 2 is a pfet_01v8_lvt common source (160/1) on nfet_01v8 mirror sinks of 160 uA per side in section 1 and 150 uA in section 2, behind a pfet_01v8 power-down header. A res_high_po nulling resistor sits between each stage-1 output and its Miller bank.

The C1 banks are a fixed part plus four binary MIM units behind transmission gates, and the Miller banks a fixed part plus three binary units switched on the stage-1 side. The Miller bank sets the corner and the C1 bank the shape. At nominal codes (tc1 = 7, tcc = 3) the corner is 1.00 MHz at tt. Over the five corners the untrimmed corner moves from 0.73 to 1.32 MHz, and trim brings every corner within 2.5%.

The bias block mirrors ibias into each section's stage-1 and stage-2 currents. In power-down every mirror gate goes to its rail, the stage-2 header opens and each stage-2 gate is tied to its own output, so the Miller capacitors keep their working charge. At release a one-shot (poly resistor, MIM capacitor, Schmitt trigger) holds the clamp for 1.1 to 1.9 us. The clamp shorts outp to outn and mp to mn and holds mp and mn at a replica of the stage-2 gate level. It never touches vcm.

## Results

<!-- results table: written by tcl/readme_table.tcl from the signoff run's spec/table.md -->
<!-- end of results table -->

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input at vcm +-0.1 V, source at most 50 ohm per side |
| outp, outn | output | differential output at vcm, load at least 50 kohm differential and at most 2 pF per side |
| vcm | input | common-mode reference at vdd/2, drives gates only |
| ibias | input | 10 uA reference current, sunk into the macro |
| pd | input | power-down, active high |
| tc1[3:0] | input | shape trim, binary, more C1 as the code rises, nominal 7 |
| tcc[2:0] | input | corner trim, binary, more Miller capacitance as the code rises, nominal 3 |

The largest input that stays linear falls with frequency, because each op-amp input carries vx = vout*w/wu and stage 1 must steer the Miller current. From `make linearity` (schematic, tt, trimmed), a 0.8 Vppd tone stays within 1 dB of the small-signal gain up to about 560 kHz, and at 700 kHz the input for 1 dB of compression is about 0.62 Vppd.

| Tone, 0.8 Vppd | 200 kHz | 300 kHz | 400 kHz | 500 kHz | 600 kHz | 700 kHz | 800 kHz |
|---|---|---|---|---|---|---|---|
| Compression (dB) | 0.01 | 0.08 | 0.26 | 0.64 | 1.23 | 1.94 | 2.58 |
| HD3 (dBc) | -50.1 | -40.3 | -34.1 | -30.1 | -27.4 | -25.8 | -25.6 |

The specification's HD3 row holds at 100 kHz. The 700 kHz row (swing_700k, at most 1 dB) is the project's own and is still open.

## Cells

| Cell | Source | Contents |
|---|---|---|
| mongmrc_ota | xschem/mongmrc_ota.sch | two-stage Miller op-amp with nulling resistors, clamp switches and power-down switches |
| mongmrc_cmfb | xschem/mongmrc_cmfb.sch | resistive common-mode sense and error amplifier on the stage-1 loads |
| mongmrc_c1bank1, mongmrc_c1bank2 | xschem | fixed plus 4-bit MIM bank with transmission gates, floating between the op-amp inputs |
| mongmrc_ccbank1, mongmrc_ccbank2 | xschem | fixed plus 3-bit Miller bank, switched on the stage-1 side |
| mongmrc_bias | xschem/mongmrc_bias.sch | reference mirror, per-section currents, power-down switches, clamp one-shot and replica |
| mongmrc_biquad1, mongmrc_biquad2 | spice/mongmrc_biquad.spice | one section each: op-amp, R1, R2, both banks, estimated wire loads |
| mongmrc | spice/mongmrc.spice | the macro: bias and both sections |

## Running

The project needs ngspice, xschem, Tcl 8.6 with tcltest, GNU make and `signoff`, the project's sign-off command, with the SKY130 kit under PDK_ROOT. `make` netlists every schematic into build/xschem.

```
make ac      # the filter's main bench: AC at nominal codes, typical corner
make test    # measurement tests, the whole signoff at all five corners, then the pending list
```

`make bench BENCH=trim CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which installs what it needs and calls `make test`.

Only a signoff run whose last line is SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN, and signoff/pending lists every item that is not met or not built yet, with its reason.

## Documents

- doc/design_review.rst: the review findings DR1 to DR9 and later cases, each with its test and current result.
- doc/failures.md: design failures met on the way, with cause and fix.
- doc/linearity.md and doc/crossings.md: records of the runs that CI leaves out (`make linearity`, `make crossings`), as they were run.

`make crossings` runs every corner bench at six more crossings (extra/mongmrc_extra.toml): fast and hot at 1.62 V, slow and cold at 1.98 V, slow and cold at 1.62 V with R and C low (the shortest one-shot interval), fast and hot at 1.98 V with R and C high, and slow and fast transistors with typical passives.
