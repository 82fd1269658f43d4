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

The largest input that stays linear falls with frequency, because each op-amp input carries vx = vout*w/wu and stage 1 must steer the Miller current. The swing bench measures the compression of a 0.8 Vppd tone at 700 kHz against a 0.08 Vppd one. Until that row is met, 0.8 Vppd is specified at 100 kHz only, and inputs high in the band must be smaller (see the pending list).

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
