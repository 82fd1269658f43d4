Design review
=============

The plan was reviewed before any circuit was designed. We keep its findings here as DR1 to DR9, each with the failing case, the fix that the design carries, the test that shows it and that test's current result. Cases raised later are listed after them. Every result names its run. In the sections up to the second review, "whole run" means the signoff run of ``make test`` in the clean-clone CI run of the third release, at all five corners, with mongmrc_ota simulated from its extracted layout (capacitance only) and the banks and bias from their schematics. Results of DR1 to DR9 and S1 that name no run are from the first release on schematic netlists. The third review's results come from the fourth release's runs, named in each row.

Findings DR1 to DR9
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 10 22 18 24

   * - DR
     - Failing case
     - Severity
     - Fix
     - Test
     - Current result
   * - DR1
     - The op-amp's output resistance (near 1/gm2) into R2 and the next stage cuts the integrator gain, and R2 feeds a right-half-plane zero. Sized from the ideal relations the corner lands near 0.88 MHz.
     - blocks function_tt, f3db_trimmed, model_agreement
     - Sections sized from the in-circuit relations with k = 1 + Zo*sum(G), and the banks centred on the simulated nominal.
     - ac at tt, trim at ss_hot and ff_cold, the ota block bench (loaded wu and Zo per op-amp).
     - Met. ac at tt: 0.997 MHz at nominal codes. trim: 0.985 MHz at ss_hot and 1.020 MHz at ff_cold. ota bench, loaded wu and Zo at the plan's Cc: section 1 2.16 to 3.71 MHz and 563 to 746 ohm, section 2 0.89 to 1.52 MHz and 581 to 765 ohm. Zo is above the plan's 1/gm2 since stage 2 was narrowed for load headroom (doc/failures.md), and the banks are centred on the simulated nominal.
   * - DR2
     - Broken at the op-amp, the biquad's own loop has 41.5 deg in section 1 by construction, so a margin row on it can't be met.
     - blocks ota_stability as first worded
     - pm_dm_deg is the margin of the op-amp's own gain read in the closed biquad with every load, worst over both sections and all eight Miller codes.
     - loop at every corner. The margin measurement is tested on an ideal integrator with one extra pole (tests/cases/measure.test, margin-integrator and margin-lower), and the committed ota bench is run on an ideal op-amp model (tests/cases/ota_bench.test).
     - Met. pm_dm_deg 72.5 deg (ff_hot) to 83.6 deg (ss_cold). The tests pass: the integrator reads 90 deg less atan(f/p2) at its unity crossing within 0.2 deg, and the ota bench reads wu, Zo, margin and a 100 dB DC gain of the model.
   * - DR3
     - With the CMFB on the stage-2 sinks alone nothing sets the stage-1 common mode.
     - blocks the operating point
     - The CMFB drives the stage-1 loads, so one loop runs through both stages. Stage-2 sinks are plain mirrors. The clamp replica sits at the stage-2 gate level.
     - offset prints both stages' common modes and stage-2 currents over 30 samples. loop prints them at all five corners, and reads the common-mode margin at every Miller code.
     - Operating point met, margin open. Over 30 samples at tt the stage-1 common modes are 1.14 to 1.16 V and the stage-2 currents 152 to 172 uA (section 1) and 145 to 162 uA (section 2). At the five corners the output common modes are within 12 mV of vcm and the stage-2 currents within 2% of nominal. In the whole run the common-mode margin is 69.1 to 74.6 deg (R2-2 below).
   * - DR4
     - Resistor excess noise, loads, stage 2 and 1/f put each op-amp near 13 nV/rtHz at ss_hot, about 55 uVrms in all.
     - risks noise
     - gm1 = 0.7 mS, degenerated lvt loads with Gm near 0.3*gm1, a long input pair for a low 1/f corner.
     - noise at every corner prints irn_uvrms, each op-amp's input noise at 100 kHz (en1_nv, en2_nv, en_nv) and the six largest shares of the noise power by device.
     - Met. irn_uvrms 57.1 at ss_hot, the worst corner, against 60. en_nv 13.2 nV/rtHz at ss_hot and ff_hot and 11.1 at tt, above the plan's budget of 11 at ss_hot. The noise bench at ss_hot lists the largest shares of the noise power: each input device of section 1 13.4%, of section 2 7.0%, and each stage-2 sink of section 2 3.7%.
   * - DR5
     - At ff_cold a class-A stage 2 at 150 uA runs at 2.45 times the peak load current, and the two HD3 terms add to about -48 dBc.
     - risks hd3
     - Class-A stage-2 current set per section by the bias block, and a more linear input pair.
     - hd3 at every corner.
     - Met. hd3 -64.1 dBc at ff_hot and -64.4 dBc at ff_cold, -71.2 dBc at best. The stage-2 currents are 160 and 150 uA per side, not the plan's 190 and 120, because the larger stage-1 tail took budget and section 2 sinks the larger Miller current. The crossings (doc/crossings.md) read -63.0 dBc at fast, hot and 1.62 V.
   * - DR6
     - Entered from full activity, floating stage-2 gates let the lvt PMOS feed about 34 uA into the signal pins for milliseconds.
     - blocks pd_current in duty-cycled use
     - pd opens a pfet_01v8 header above both stage-2 devices, and every mirror gate goes to its rail.
     - pd enters power-down during a 0.8 Vppd signal and averages the vdd current 20 to 50 us later.
     - Met. ipd_ua 1.30 at ff_hot against 2. The stage-2 gates are now tied to their outputs in power-down rather than to vdd (doc/failures.md), and the pfet_01v8 header holds stage 2 off. The stage-1 lvt loads then stand alone between vdd and the outputs and leak about 0.34 uA of that total.
   * - DR7
     - A clamp tied to vcm draws tens of uA from it when the input common mode is off, so a vcm source of some kohm moves.
     - risks wakeup
     - The clamp shorts outp to outn and mp to mn, holds mp and mn at a replica level and never touches vcm.
     - wake with vcm through 1 kohm and the input common mode 0.1 V high.
     - Met. t_wake_us 0.66 to 1.73 us at the five corners against 5.
   * - DR8
     - The one-shot's R*C interval is shortest where the Miller charge is not smaller, and a wake deck at nominal codes understates the charge.
     - risks wakeup
     - The one-shot is sized for the short end of its spread. The wake deck runs at tcc = 7 and tc1 = 15.
     - wake at every corner at the largest codes, printing clamp_us, and at the crossings by make crossings.
     - Met. clamp_us 1.12 (ff_cold) to 1.92 us (ss_cold). At slow, cold, 1.62 V with R and C low the crossing run reads clamp_us 1.17 and t_wake_us 0.60 us, and the slowest crossing wake-up is 3.20 us at fast, hot, 1.98 V with R and C high.
   * - DR9
     - Binary Miller weights give a largest step near 8%, a quantization floor of about +-4% after trim.
     - minor
     - The floor is stated. The lever is a narrow wu spread.
     - trim at every corner prints the picked codes and the untrimmed corner, and make crossings repeats it at six more corners. The per-corner trim table of the second release is pending.
     - Met at every corner. After trim the corner lies between 0.977 and 1.020 MHz, and in the crossing runs between 0.975 and 1.034 MHz. The untrimmed corner spans 0.745 to 1.342 MHz, wider than planned because the input pair now runs in moderate inversion, so the Miller bank was widened. The ends use its first and last codes (ss_hot, ff_cold and the crossing at fast, hot, R and C high), so little range is left.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 24 22 20 28

   * - Case
     - Failing case
     - Fix
     - Test
     - Current result
   * - S1
     - Stage 1 slews on in-band signals. Each op-amp input carries vx = vout*w/wu, and at 700 kHz and 0.8 Vppd biquad 2's pair must steer far more Miller current than its tail gives. Small-signal AC, the 200 kHz function tones and the 100 kHz HD3 test never see it.
     - More stage-1 current at the same gm1, within the power budget, and the largest linear input stated against frequency.
     - swing: a 0.8 Vppd and a 0.08 Vppd tone at 700 kHz, trimmed, every corner. The project's own row swing_700k holds the compression to 1 dB. make linearity sweeps the frequency and the amplitude at tt.
     - Out of reach. In the third release swing_700k read 1.15 (ss_hot) to 2.63 dB (ff_cold) with stage 1 at 151 uA and gm/Id 9.5. The fourth release re-sized stage 1 for headroom (R3-3), 80 uA at gm/Id 17, and the fourth-release signoff run reads 4.23 (ss_hot) to 7.65 dB (ff_cold). The row carries its three recorded attempts as out_of_reach and stays in the pending list. make linearity at tt records the largest linear input against frequency, and the README states it beside the ports.
   * - S2
     - The datasheet named only the temperature of use; at fixed codes the supply also moves the corner.
     - Trim at supply and temperature of use.
     - Nominal codes: fourth-release signoff run, make crossings.
     - Figures in the datasheet's Trim section.

Second review and second-release repairs
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 22 20 28

   * - Case
     - Failing case
     - Fix
     - Test
     - Current result
   * - R2-1
     - At ss_hot the highest corner any code pair reached was 0.986 MHz and at ff_cold the Miller word sat at its last code, with no room for layout and mismatch.
     - Miller fixed parts cut and units raised 6% (span 1.74 to 1.84), then units raised 16% more (span 1.97 in section 1, 1.92 in section 2), each MIM device at most 30 um a side. The trim bench prints the lowest and highest corner over the well-shaped code pairs, held by the project rows trim_reach_low and trim_reach_high.
     - trim at every corner, make trim-table (doc/trim_table.md).
     - Met at the five corners, partly met at the crossings. Trim bench at each corner (op-amp extracted): lowest reach 0.962 MHz at ff_cold, highest 1.044 MHz at ss_hot, trimmed corners 0.955 to 1.044 MHz. make crossings: ss_cold_rc_low reaches down to 1.003 MHz only and ff_hot_rc_high up to 0.968 MHz only, both still within 5% after trim (pending list). Three attempts are recorded in doc/failures.md.
   * - R2-2
     - With the sense resistors inside the op-amp, a common-mode break at the cell's outputs left the CMFB loop closed inside it, so the reading said nothing of the CMFB margin.
     - Sense inputs brought out as sensep and sensen and joined in the section. The loop bench breaks the outputs between the stage-2 drains and the join of sense, R2 and the next stage and reads the loop by double injection. The Miller banks stay on the drain side (doc/failures.md). The CMFB pair is degenerated by 22 kohm over a split tail.
     - loop at every corner, Miller codes 0 and 7, both sections. tests/cases/loop_injection.test proves the measurement on two known loops.
     - Met. Whole run: pm_cm_deg 69.1 (ff_hot) to 74.6 deg (ss_cold). The proof case reads its exact loop within 0.5% and its margin within 0.5 deg. No split load was needed.
   * - R2-3
     - A trim procedure that picks the Miller code from the corner at nominal codes is biased by a Q error.
     - tcl/trim.tcl measures at nominal codes, steps the Miller code from the corner error, sets the C1 code from the 700 kHz gain (refined once from the slope of two readings), then measures the Miller code's neighbour towards 1.00 MHz and keeps the nearer. At most five measurements.
     - tests/cases/trim_procedure.test on closed-form parts (one with a droop that biases the first reading) and on full code tables: transistor tables at the five corners and four crossings, among them typical passives with slow, hot and fast, cold transistors, and model tables from make model-table at the corners, crossings and three mismatch draws. trimproc at every corner on the transistors.
     - Met in the fourth release on the transistor tables of the trim bench (five corners and ten crossings, each within 5% and within the full sweep's error plus one Miller step) and on every model table of make model-table (five corners, ten crossings, three mismatch draws at tt, 0.968 to 1.035 MHz in three to five measurements). trimproc in the fourth-release run: 0.966 (tt) to 1.026 MHz (ss_hot). The third release's listed miss at ss_hot_rc_typical now passes at 1.020 MHz.
   * - R2-4
     - A model fed with the loaded wu counts k twice.
     - model/mongmrc.sv forms k from its loads and reads unloaded parameters: gm1 into a short across the stage-1 outputs, Cc per code from the bank current, and the open-circuit gain and output impedance of the op-amp alone (vo = av*vx + zo*io), from which come the DC gain, gm2*Zo, Zo, ro, the stage-2 pole and the Miller zero. C1 is read per code with its switch resistance, the op-amp input capacitance beside it.
     - model at every corner, three code pairs. tests/cases/model.test runs the testbench on an ideal Butterworth filter and spoiled parameter files, and tests/cases/model_bench.test the parameter extraction on a known op-amp.
     - Met. Model bench runs, one corner each, op-amp extracted: f3db_error_pct 0.25% (tt), 0.39% (ss_cold), 0.51% (ss_hot), 0.28% (ff_cold), 0.30% (ff_hot), the model high at every pair. Not yet in a whole run.
   * - R2-5
     - A slip that the model's block runs also see leaves f3db_error_pct alone.
     - The planted fault is one that the transistors see and the model's parameters do not: the section-1 feedback resistors drawn 49 um long instead of 69 um, while the model reads R from the kit resistor of the plan's size.
     - [[fault]] tests/faults/section1_feedback_length.patch, which must fail model_agreement.
     - Caught in single-corner runs of the patched copy: f3db_error_pct 7.2% at tt and 6.3% at ss_hot against 3%.
   * - L1
     - A large common-mode step could latch the loop through R2 and the tail.
     - The cmstep bench, a project row of at most 5 us.
     - cmstep at every corner: 0.1 V input common-mode step and back, 50 mV vcm step and back, trimmed.
     - Met. Whole run: 0.71 to 0.97 us, largest excursion 8.5 mV (ss_hot), nothing latched. cmfb cm_inner reads 4.9 (ff_hot) to 141 (ss_cold).
   * - L2
     - The first-release sheets were grids of devices joined by labels, so the topology could not be read.
     - mongmrc_ota, mongmrc_cmfb and mongmrc_bias redrawn as wired schematics.
     - The netlists before and after each redraw were compared device by device (sorted, continuation lines joined), apart from the new sense ports.
     - Done. Every comparison was equal. The op-amp sheet is doc/mongmrc_ota_sheet.png.
   * - L3
     - Noise was 57.1 of 60 uVrms at ss_hot before layout.
     - No change. The op-amp is drawn with its input pair in common centroid.
     - noise at every corner.
     - Met. Whole run: 56.1 uVrms at ss_hot, 6.5% margin. The margin is set by the section-1 input pair. In the extracted op-amp each input-pair finger is its own device, and the six largest shares of the noise power are section-1 input fingers at 3.3% each.
   * - L4
     - The drawn op-amp must keep its margin after extraction.
     - Layout by layout/mongmrc_ota.tcl with the plan's matching, capacitance extracted.
     - signoff/mongmrc_ota.toml: DRC (Magic and KLayout), LVS, pex, the ota bench at codes 0, 3 and 7, and a planted missing via on one input-pair unit.
     - Met. That configuration passes in the whole run: ota_margin 76.5 (ff_hot) to 87.0 deg, the planted fault is caught by LVS, area 18,876 um2.

Third review and fourth-release repairs
---------------------------------------

The third release was reviewed with the op-amp extracted, at the five corners, at crossings and at points between the corners. "Fourth-release run" below means ``signoff run signoff/mongmrc.toml`` at the five corners with mongmrc_ota extracted and the other cells from their schematics, and "make crossings" the ten crossings of extra/mongmrc_extra.toml on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 24 22 20 28

   * - Case
     - Failing case
     - Fix
     - Test
     - Current result
   * - R3-1
     - Between the corners the trimmed corner missed 5%: the binary Miller word stepped 14% at its first code, and after the shape trim the corner follows wu alone, so a part whose corner fell mid-step trimmed to +-7%. Over temperature a part trimmed once drifted +-11% with a constant reference.
     - Seven Miller units on thermometer lines from one static decoder, each step 1.072 times the last (span 1.63 from code 0 to 7). A PTAT bench reference, 10 uA at 27 C. A C1 bank widened so that code 0 keeps the shape at the highest wu with R and C high and code 15 at the lowest wu with R and C low. The largest step between adjacent Miller codes, each at its best-shaped C1 code judged at 0.7 times its own corner, held at 8.5% by a project row.
     - trim at the five corners (step_max_pct, trim_step row, reach rows) and at the ten crossings of make crossings. make trim-map over -20 to 85 C at four conditions. tests/cases/measure.test proves the step on known tables, one whose 700 kHz gain points at the wrong C1 code.
     - Met. Fourth-release run: step_max_pct 7.42 (tt) to 7.83% (ss_cold), reach 0.950 MHz or lower and 1.046 MHz or higher, trimmed corner 0.966 to 1.026 MHz. make crossings: step 7.41 to 7.79%, every reach row met, trimmed corner 0.974 to 1.024 MHz. make trim-map (op-amp extracted, 36 full sweeps): the trimmed corner stays within 0.965 to 1.034 MHz at every temperature from -20 to 85 C at all four conditions. A part trimmed once at 27 C drifts to 0.939 to 1.020 MHz over the same range, 0.939 MHz at tt and -20 C. In the third release, with a constant reference, a part at nominal codes drifted by +-11% at tt over the same range.
   * - R3-2
     - At the crossing ff_hot_rc_high wake-up took 5.62 us. During the clamp the shorted outputs drifted towards vdd, and after release the common-mode loop settled with a time constant near 1.15 us.
     - The clamp replica is gone and the common-mode loop stays closed during the clamp, which shorts outp to outn and mp to mn only, so the clamp interval does the settling. The CMFB sense side takes a quarter of its tail, so the loads can pull the outputs back at four times their working current.
     - wake at the five corners and in make crossings, each with the input common mode 0.1 V high and 0.1 V low, printing the common mode at release against final and the time constant after release.
     - Met. Fourth-release run: 1.23 (ss_cold) to 1.58 us (ss_hot), common mode at release 2 to 38.6 mV from final (ff_hot), time constant 0.29 to 0.47 us. make crossings: 0.98 to 2.33 us (ff_hot_rc_high, 26.7 mV at release). The common mode at release exceeds 30 mV at ff_cold and ff_hot, which the second option of the fix allows, since the loop was closed throughout the clamp.
   * - R3-3
     - With the PTAT reference 1.3 times higher at ss_hot and the input common mode 0.1 V low, the op-amp tails went into triode (section 2: 6 mV of Vds against 101 mV of Vdsat).
     - Input pair lvt 66/2 at gm/Id 17 on an 80 uA tail, mirrored from a 40/1 ib1 diode at half the current density, so the tail's Vdsat falls to 82 mV. CMFB rescaled around it (doc/failures.md).
     - loop at every corner and crossing: smallest Vds - Vdsat of every op-amp tail, sink, load, CMFB tail and bias mirror with the reference 1.3 times and the inputs at vcm - 0.1 V (headroom row, 80 mV), and the inner common-mode loop gain. tests/cases/headroom.test proves the device search and the margin on a known netlist.
     - Met. Fourth-release run: headroom_mv 93.3 (ss_hot) to 291 mV, cm_inner 8.8 (ff_hot) to 25.4 (ss_hot). make crossings: 93.7 mV at worst (ss_hot_rc_typical). The cost is the 700 kHz compression (S1).
   * - R3-4
     - A clean clone took 39.8 minutes on 8 cores, because every trimmed bench swept all 128 code pairs.
     - func, noise, hd3, swing and cmstep run the trim procedure of tcl/trim.tcl, at most five AC runs, as the product is trimmed. The trim bench keeps the full sweep.
     - The clean-clone CI run, timed.
     - Met. The clean-clone CI run of 2026-12-24 took 10.2 minutes on 8 cores, exit 0, against 39.8 minutes in the review. The trimmed benches take three to five AC runs each (trimproc reports the count).
   * - R3-5
     - Interleaving the resistors of both sections would couple the unfiltered input into section 2.
     - Each section's resistors interleaved by side only, the sections apart with a grounded strip, the inputs routed away from the outputs.
     - atten_4mhz_db and reject_db on the extracted macro.
     - Not yet drawn. The resistors are drawn with the other leaf blocks in the fifth release. On the schematics, fourth-release run: reject_db 45.2 dB (ff_hot) and atten_4mhz_db 45.8 dB (ff_hot) at worst, against 40 dB.
