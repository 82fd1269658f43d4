# Design failures

Each entry is a failure met while designing the first cut, with its cause and the fix that stands. Figures are from single-bench schematic runs (`signoff sim`) at the corner named, made while designing.

## Op-amp stage-1 loads out of saturation at ss_cold
A plain lvt PMOS load sized for gm at most 0.3*gm1 needed a long, narrow device whose Vsg left too little room under the stage-2 PMOS gate at 1.62 V and -20 C. We moved the loads to moderate inversion (pfet_01v8_lvt 80/1) and degenerated them with a 2.7 kohm res_high_po, which keeps their effective Gm near 0.3*gm1 with about 0.12 V of drop.

## Stage-2 leakage in power-down at ff_hot
Pulling the stage-2 gates to vdd left about 1.1 uA per op-amp through the lvt stage-2 PMOS at ff_hot, since an lvt device that is off still leaks at 85 C. A shared pfet_01v8 header (400/0.35) driven by pd now sits above both stage-2 devices, so every supply path holds a standard-threshold device hard off. Power-down current is 0.85 uA at ff_hot against the specification's 2 uA.

## Bias mirror 1.3% low
A simple mirror from the ibias diode lost 1.3% to the drain-voltage difference between the diode and the outputs. The reference and sinks are now matched two-device cascodes, and the PMOS distribution mirror uses L = 2.

## Leakage of the power-down logic
Minimum-length gates in the one-shot and power-down logic leaked 57 nA at ff_hot. Their length is now 0.5 um.

## ngspice control syntax
In an ngspice control block, `<` and `>` are file redirection, so a comparison written with them silently wrote files instead. The benches use `lt` and `gt`. A `meas` result is printed as `name = value`, which the sign-off command reads as a figure, so intermediate measurements are redirected to files.

## Transmission-gate banks in AC
While the trim search was written, a behavioural switch stood in for the bank switches in a bench-only copy. It kept its initial state in an AC analysis when its control source was altered, so every code read the same response. The search was brought up on the kit transmission-gate banks instead, and it alters the code sources before each AC.

## Kit corner headers for the crossings
The crossing corners take their transistor and their resistor and capacitor corners from different kit sections. A hand-made header for a block run that swapped only the device section left the resistors and capacitors at the transistor corner. The resistor and capacitor parameter sections must be switched as well.

## Op-amp noise bench read the wrong plot
After a `noise` analysis ngspice leaves the integrated plot current, so writing the spectrum failed with "no such vector inoise_spectrum". The bench selects the spectrum plot before it writes.

## Loop bench rejected a healthy common-mode loop
The common-mode loop runs through both stages, so it has two poles below 10 kHz and its phase at 10 kHz was already -137 deg. The margin measurement refuses a loop whose phase starts below -135 deg (a sign error), so the sweep now starts at 10 Hz, where every loop reads near 0 deg.

## Slow settling read as settled
A waveform still creeping with a 20 us time constant stayed inside the +-1% band over its last 2 us, so the settling measurement returned a time instead of failing. The measurement now also compares the two halves of its final window.

## Positive common-mode loop through the tail
Broken at the CMFB output, the common-mode loop read a gain of -198 at DC at tt and ff_cold, a positive loop. An output common-mode rise reaches the input pair through R2 at half its size, and the tail's output conductance turns it into more tail current, which pulls the high-impedance stage-1 common mode down and drives the outputs further up. That inner loop has a gain of about +10 at tt and +23 at ss_cold, so the CMFB loop as broken carries a right-half-plane pole and its margin cannot be read. With an ideal tail in a copy of the tt deck the same break read +1455.
A cascode tail does not fit. At ss_cold the tail node sits at 0.22 V, and the best cascode there gave about 0.5 Mohm against the 5 Mohm needed. Two scaled copies of the input pair between the ib1 pin and the mirror's reference device then made the reference drain follow the input common mode as the tail drain does. That brought the inner loop gain under 0.25 and the common-mode margin to 62.6 to 83 deg, but it failed in the transients (next entry), so it was taken out again. The row stays open.

## Replica-biased tail latched the outputs low
With the reference drain behind copies of the input pair, the ib1 node is also the CMFB's tail bias. After power-down release at ss_hot the outputs of both sections sat at 0.36 and 0.52 V, the tail nodes at 0 V and the function gain at -7.5 dB, and at ss_cold wake-up took 22.9 us. Low outputs pull the pair's inputs low through R2, the pair copies starve the reference, M1 drops into triode and lifts the ib1 node, and the CMFB tail then draws so much that it turns the stage-1 loads fully on and holds stage 2 off. The plain ib1 diode is back.

## Wake-up kick from the Miller capacitors
In power-down the stage-2 gates were pulled to vdd, so each Miller capacitor held about 0.7 V more than in operation. At release the clamp brought the gates to the replica level and the capacitors carried the outputs down by the same step, to 0.13 V at ss_cold. From there the starved input pair recovered slowly and wake-up took 7.5 us. The header above stage 2 already holds it off, so in power-down each stage-2 gate is now tied to its own output by an lvt PMOS. The capacitors keep close to their working charge and release lifts the outputs slightly instead. Wake-up is 0.7 to 1.8 us. The stage-1 lvt loads now leak into the outputs in power-down, which adds about 0.34 uA at ff_hot (1.30 uA against 2 uA).

## Stage-1 slewing high in the band
A 0.8 Vppd tone at 700 kHz came out 5.9 dB small with -23 dBc of HD3 at tt, because each op-amp input carries vx = vout*w/wu and the 86 uA tail of biquad 2 could not steer the Miller current. The tail is now 151 uA with a narrower pair (lvt 44/3, gm/Id 9.5) at the same gm1. The loads became 160/1 with 3.3 kohm so their Gm stays near 0.32*gm1, and the stage-2 PMOS became 160/1 so the loads keep their Vsd at ff_hot. The compression is now 2.0 dB at tt and 2.8 dB at ff_cold, and the row stays open. The same change took HD3 at 100 kHz from -57.0 to -67.2 dBc at tt.

## Loads in triode at ff_hot
With the larger tail the loads left saturation at ff_hot rather than at ss_cold, since the load Vsd is the stage-2 Vsg less the degeneration drop and that Vsg is smallest there (0.325 V). A narrower stage-2 device raises its Vsg. A standard-threshold stage-2 PMOS was tried first, but its 1.0 V threshold left the tail without room at ss_cold.

## CMFB starved by the wider ib1 diode
Widening the ib1 diode for 0.5 uA/sq halved the CMFB tail that mirrors it. The output common mode rose by 0.17 V and stage 2 drew 225 uA. The CMFB tail is now 40/1.

## Miller bank span
The stronger-inversion pair spreads wu further over the corners, and the untrimmed corner runs from 0.73 MHz at ss_hot to 1.32 MHz at ff_cold. With the first bank, trim ended on its last code at both ends at 0.940 and 1.093 MHz. The fixed parts are now smaller and the units larger, for a span near 1.75, and every corner trims to within 2.5%.

## DC gain read above the first pole
The ota bench read the DC gain at its first point, 1 kHz, which lies above the op-amp's dominant pole near 1 kHz. It reported 58.6 dB at ss_hot where the DC gain is 70 dB. The sweep now starts at 10 Hz, and its test checks a model whose DC gain is 100 dB.

## Common-mode loop read with the Miller banks beyond the break
The first double-injection loop bench broke the outputs between the stage-2 drains and a join that held the sense, R2, the next stage and the Miller banks. It read 450 deg, because a loop from the sense through the CMFB, stage 1 and Cc back to the join stays closed without passing the break, so the loop gain carried a right-half-plane pole near 5 kHz at tt. The break now leaves the Miller banks on the drain side, and the bench refuses any loop gain whose phase rises more than 45 deg above its start.

## Common-mode margin of 42 deg
Read through the whole loop, the common-mode loop crossed near 2.8 MHz with 42 deg (section 1, Miller code 0, tt), close to the pole of the degenerated CMFB diode node that drives the stage-1 load gates. Splitting each stage-1 load so that part of it sets its own common mode gave only 48.9 deg, and a stronger local half came up latched with the outputs near 0 V. The CMFB pair now has a split tail (two 10 uA sinks) with a 22 kohm res_high_po between the sources, which lowers the CMFB transconductance about 2.5 times. The margin is 69 to 77 deg over the five corners, with no new device in the differential path.

## Slower wake-up after the CMFB degeneration
The lower CMFB bandwidth took wake-up at ss_hot from 1.08 to 2.99 us on the schematic. A shorter degeneration resistor gives it back (1.90 us at L = 32 um), but costs margin (about 67 deg at ff_cold at L = 64 um), so the full 22 kohm stays and wake-up keeps its room under the 5 us row.

## Noise bench op-amp with floating sense inputs
When the CMFB sense inputs became ports of the op-amp, the noise bench's own op-amp deck still tied them to a net of its own, so the CMFB sensed nothing and each op-amp's input noise read 1.8e5 nV/rtHz. The deck now ties the sense inputs to the outputs, as the sections do.

## Trim reach at the low-wu end
With 31.8 pF fixed in the section-1 Miller bank, code 0 reached only 0.986 MHz at ss_hot and 1.034 MHz at fast, hot, 1.98 V with R and C high. Both fixed parts were cut 6% and both units raised 6%, so code 0 now reaches 1.048 MHz at ss_hot.

## Trim error floor of the 3-bit Miller bank
The well-shaped code pairs at one Miller code lie within 0.5% of each other, so the C1 bank does not refine the corner between Miller steps. With binary units the step at code 0 is 12%, and a part whose wu falls between codes 0 and 1 trims to about 5% off. A search over the fixed part and unit size found no sizing better than about 4.5% worst error at the five corners and six crossings, so the 3% aim needs a fourth Miller bit or a narrower wu spread.

## Trim reach at the high-wu end
With the span at 1.84, the lowest well-shaped corner at ff_cold was 1.032 MHz, on the last Miller code, so the trim had no room below its pick. Three recorded attempts, trim bench at the five corners on the extracted op-amp:
1. Fixed parts cut and units raised 6% (span 1.74 to 1.84): the high end reached 1.044 MHz at ss_hot, the low end stayed at 1.032 MHz at ff_cold.
2. Weights 8:17:36 instead of 1:2:4 (span 1.97 with every step near 12.5%): reach met at both ends (0.961 and 1.044 MHz), but the middle step (code 3 to 4) at ff_hot jumped from 1.063 to 0.944 MHz, so ff_hot trimmed to 0.944 MHz, outside 5%.
3. Binary weights with units raised 16% (span 1.97 and 1.92), each device at most 30 um a side (the kit's generator limit, which the section-2 units of 33 um had broken): reach met at both ends (0.962 MHz at ff_cold, 1.044 MHz at ss_hot), trimmed corners 0.955 to 1.044 MHz. This is the bank as built. Its large steps lie at the low codes, where only the slowest corners land; a part trimming between codes 0 and 1 can still end near 5% off.

## Reach counted drooping code pairs
The first reach figure took the lowest and highest corner over all 128 code pairs. At ff_cold it read 0.847 MHz from the pair with the least C1, whose passband droops by 2 dB at 700 kHz, so it showed range that the trim cannot use. The reach now counts only the pairs that pass the trim search's own shape test.

## Input-pair gates left floating in the first layout
In the first LVS run two units of the input pair had floating gates, because the inp, inn and ib1 gate tracks began to the right of each device's first gate contact. The tracks now start at the first gate stripe.

## Latch-up rules in the drawn op-amp
Magic's full rule set flagged LU.2 and LU.3, since the guard rings alone left diffusion more than 15 um from a tap. Tap strips in diffusion and local interconnect now cross each device group under the metal.

## Nulling resistors too close
The nulling resistors at a 3.0 um pitch broke poly.2 (0.15 um of spacing against 0.21 um). The pitch is now 3.2 um.

## Model high by 2.6% without the stage-2 factor
The first model took the in-band op-amp gain as gm1/(s*Cc) and came out 2.6% high on the corner at tt. The stage-1 and stage-2 output conductances take part of the current, so the in-band gain is gm1/(s*Cc) times gm2*Zo, which reads 0.975 to 0.98. Each op-amp now carries gm2, read from its unloaded gain at 100 kHz.

## Miller zero assumed in the right half plane
A fit of the op-amp's excess phase that assumed a right-half-plane zero failed at ss_cold, where the nulling resistor leaves the zero in the left half plane. The zero is now a signed time constant read from the gain's phase at 1 MHz.

## Model block deck with three op-amp copies
ngspice's parse time grows with the square of the circuit, and a block deck with one op-amp copy per Miller code took 41 s to parse. The deck now holds one copy and sets the codes by alter.

## Wake-up at the crossing fast, hot, R and C high
make crossings with the extracted op-amp gave 5.62 us of wake-up at ff_hot_rc_high against 5 us. While the clamp holds mp and mn at the replica level, stage 2 sources more than its sink and the shorted outputs sit high (1.75 V falling to 1.23 V), and after release the degenerated CMFB loop settles the rest with a time constant near 1.15 us. Three recorded attempts, wake bench at that crossing:
1. CMFB degeneration R5 at 64 um instead of 96 um (about 15 kohm), schematic op-amp: 4.77 us. With the layout changed to match (extracted): 4.79 us, DRC and LVS clean, but the common-mode margin falls to 63.5 deg at ff_hot (69.1 deg as built) and 63.2 deg at the crossing ff_hot_1v62.
2. Replica sink M29 at 6 um instead of 8 um, schematic op-amp: 5.50 us.
3. Both, schematic op-amp: 4.68 us.
The design as built keeps R5 at 96 um. The first attempt meets the crossing by 0.2 us and would take most of the common-mode margin, and it needs the whole crossing record and signoff run again.

## Tail in triode at ss_hot with a high reference and a low input common mode
With the reference 1.3 times its PTAT value at ss_hot and the inputs at vcm - 0.1 V, section 1's virtual ground sits near 0.76 V. The input pair at gm/Id 9.5 (44/3 on a 151 uA tail) needed 0.71 V of Vgs there, so the tail had 29 mV against a Vdsat of 102 mV. Section 2's tail went to 6 mV, its CMFB tail followed, and the outputs settled at 0.43 V instead of vcm. The pair was first made 132/2 on an 80 uA tail (gm/Id near 18): the tail then kept 111 mV above Vdsat.

## HD3 of -48.6 dBc at ff_cold with the gm/Id 18 pair
The 132/2 pair met the headroom but gave -48.6 dBc of HD3 at ff_cold against -50, and 20% more stage-2 current changed nothing (-48.8 dBc). Runs with one section's op-amp swapped for the old one placed it in section 2, whose pair carries the larger vx = vout*w/wu: the new op-amp in section 1 alone gave -61.3 dBc, in section 2 alone -48.9 dBc. Headroom and HD3 pull gm/Id in opposite directions, about 18 mV of tail margin for 3 dB of HD3 (132/2: 117 mV and -48.6 dBc, 88/2: 94 mV and -51.1 dBc, 66/2: 76 mV and -53.9 dBc). The pair is now 66/2, and the tail 320/1 off a 40/1 ib1 diode runs at half the current density, which takes its Vdsat from 102 to 82 mV. The tail keeps 96 mV and HD3 is -54.0 dBc at ff_cold.

## Slow common-mode recovery with narrower loads
Halving the stage-1 loads for the 80 uA tail (80/1 with 6.6k) took wake-up at tt from 2.6 to 4.7 us and at fast, hot, R and C high to 11.4 us. At release the outputs jump to vdd - Vsg2, because in power-down the stage-2 gates are tied to the outputs and the Miller capacitors hold no charge, and the loop must then charge Cc by vdd/2 - Vsg2 (0.48 V at that crossing). The loads' degeneration drop capped their current near 62 uA against 48 uA of pair current, so the outputs slewed back at 80 mV/us. The loads stay 160/1 with 3.3k, and the CMFB diodes and tails were rescaled instead.

## Clamp replica held nothing
With the replica devices taken out of a schematic copy, wake-up was 3.114 us at tt and 4.594 us at the crossing above, against 3.114 and 4.599 us with them. The replica diode's 1/gm was too weak against the stage-1 currents, so the CMFB moved mp and mn through it and the common-mode loop was already closed during the clamp. The replica and its switches are gone, and the clamp shorts outp to outn and mp to mn only.

## Common-mode slew of the symmetric CMFB
At balance a symmetric CMFB pair gives each side half its tail, so the loads can reach twice their working current and no more, and the outputs slew back after release at the pair current over Cc. The sense side of the pair now takes a quarter of the tail (M2 and its tail three times M1's), so the loads reach four times their working current. The cmo diode became 40/1 with 56.8 um, which halves the impedance of the node that drives the load gates and moves its pole up, so R5 could drop from 96 to 24 um. Wake-up at the crossing fell from 4.6 to 2.8 us, with 70.2 deg of common-mode margin at ff_hot (schematic runs at the re-sized op-amp, nominal banks).

## Miller step read from the 700 kHz gain
The first trim runs of the equal-ratio Miller bank gave a largest step of 13.6% at ss_hot and 11.0% at the crossing tt_cold_rc_high, between Miller codes 3 and 4. The step took each Miller code at the C1 code whose gain at 700 kHz lay nearest the Butterworth -0.24 dB, and at a code whose corner sits near 0.8 MHz no C1 code gives that gain, so the pick jumped to tc1 13 with 2 dB of peaking. The best-shaped C1 code is now the one whose gain at 0.7 times its own corner lies nearest -0.24 dB. From the same AC data the step then reads 7.4 to 7.8% at the five corners and ten crossings.

## C1 bank short at its top code
With a 16.0 pF fixed part and a 1.35 pF unit in section 1, the crossing ss_cold_rc_low (lowest wu, R and C low) at Miller code 7 was still 0.38 dB short of the Butterworth knee gain at tc1 15, about 1.3 codes more than the bank holds, while ff_hot_rc_high at Miller code 0 was well shaped at tc1 0 with 0.3 codes to spare. The unit was made 10.7% larger and the fixed part 0.4 unit smaller, in both sections. The shape error at both ends is now within 0.17 dB (trim bench at those crossings, op-amp extracted).

## 700 kHz compression after the headroom re-sizing
The headroom row took the stage-1 tail from 151 to 80 uA and the pair to gm/Id 17. Section 2's input pair must still steer the Miller current of a 0.8 Vppd tone at 700 kHz, so the tone now slews stage 1 harder: the compression went from 1.15 to 2.63 dB (third release) to 4.23 dB at ss_hot and 7.65 dB at ff_cold (signoff run of the five corners, PTAT reference, op-amp extracted). The row was already out of reach within the 2 mW power row with a class-A pair, and the three earlier attempts stand as its record. Headroom and HD3 at 100 kHz, which the specification binds, took precedence.
