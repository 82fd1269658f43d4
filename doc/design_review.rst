Design review
=============

The plan was reviewed before any circuit was designed. We keep its findings here as DR1 to DR9, each with the failing case, the fix that the design carries, the test that shows it and that test's current result. Cases raised later are listed after them. Every result names its run. "CI run" means the whole signoff run of ``make test`` on the tree that carries this table, at all five corners, on schematic netlists. Nothing here comes from extracted layout yet.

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
     - Sections sized from the in-circuit relations with k = 1 + Zo*sum(G), gm2*R near 20.
     - ac at tt, trim at ss_hot and ff_cold, the ota block bench (loaded wu and Zo per op-amp).
     - @DR1@
   * - DR2
     - Broken at the op-amp, the biquad's own loop has 41.5 deg in section 1 by construction, so a margin row on it can't be met.
     - blocks ota_stability as first worded
     - pm_dm_deg is the margin of the op-amp's own gain read in the closed biquad with every load, worst over both sections and all eight Miller codes.
     - loop at every corner. The margin measurement is tested on an ideal integrator with one extra pole (tests/cases/measure.test, margin-integrator and margin-lower) and through the whole ota bench on an ideal op-amp model (tests/cases/ota_ideal.sp).
     - @DR2@
   * - DR3
     - With the CMFB on the stage-2 sinks alone nothing sets the stage-1 common mode.
     - blocks the operating point
     - The CMFB drives the stage-1 loads, so one loop runs through both stages. Stage-2 sinks are plain mirrors. The clamp replica sits at the stage-2 gate level.
     - offset prints both stages' common modes and stage-2 currents over 30 samples. loop prints them at all five corners, and reads the common-mode margin at every Miller code.
     - @DR3@
   * - DR4
     - Resistor excess noise, loads, stage 2 and 1/f put each op-amp near 13 nV/rtHz at ss_hot, about 55 uVrms in all.
     - risks noise
     - gm1 = 0.7 mS, degenerated lvt loads with Gm near 0.3*gm1, a long input pair for a low 1/f corner.
     - noise at every corner prints irn_uvrms and each op-amp's input noise at 100 kHz (en1_nv, en2_nv, en_nv).
     - @DR4@
   * - DR5
     - At ff_cold a class-A stage 2 at 150 uA runs at 2.45 times the peak load current, and the two HD3 terms add to about -48 dBc.
     - risks hd3
     - Stage-2 current of 190 uA per side in section 1 and 120 uA in section 2, set per section by the bias block.
     - hd3 at every corner.
     - @DR5@
   * - DR6
     - Entered from full activity, floating stage-2 gates let the lvt PMOS feed about 34 uA into the signal pins for milliseconds.
     - blocks pd_current in duty-cycled use
     - pd pulls the stage-2 gates to vdd and opens a pfet_01v8 header above both stage-2 devices.
     - pd enters power-down during a 0.8 Vppd signal and averages the vdd current 20 to 50 us later.
     - @DR6@
   * - DR7
     - A clamp tied to vcm draws tens of uA from it when the input common mode is off, so a vcm source of some kohm moves.
     - risks wakeup
     - The clamp shorts outp to outn and mp to mn, holds mp and mn at a replica level and never touches vcm.
     - wake with vcm through 1 kohm and the input common mode 0.1 V high.
     - @DR7@
   * - DR8
     - The one-shot's R*C interval is shortest where the Miller charge is not smaller, and a wake deck at nominal codes understates the charge.
     - risks wakeup
     - The one-shot is sized for the short end of its spread. The wake deck runs at tcc = 7 and tc1 = 15.
     - wake at every corner at the largest codes, printing clamp_us. The crossing runs outside CI are not built yet (pending).
     - @DR8@
   * - DR9
     - Binary Miller weights give a largest step near 8%, a quantization floor of about +-4% after trim.
     - minor
     - The floor is stated. The lever is a narrow wu spread.
     - The per-corner trim table of the second release (pending). trim prints the picked codes and the untrimmed corner at every corner.
     - @DR9@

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
     - swing: a 0.8 Vppd and a 0.08 Vppd tone at 700 kHz, trimmed, every corner. Own row swing_700k holds the compression to 1 dB.
     - @S1@
