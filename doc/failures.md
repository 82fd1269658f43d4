# Design failures

Each entry is a failure met while designing the first cut, with its cause and the fix that stands. Figures are from schematic simulations at the corner named.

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
Broken at the CMFB output, the common-mode loop read a gain of -198 at DC at tt and ff_cold, a positive loop. An output common-mode rise reaches the input pair through R2 at half its size, and the tail's output conductance turns it into more tail current, which pulls the high-impedance stage-1 common mode down and drives the outputs further up. That inner loop had a gain of about +10 at tt and +23 at ss_cold, so the CMFB loop as broken carried a right-half-plane pole and its margin could not be read. With an ideal tail in a copy of the tt deck the same break read +1455.
A cascode tail does not fit. At ss_cold the tail node sits at 0.22 V, and the best cascode there gave about 0.5 Mohm against the 5 Mohm needed. Instead two scaled copies of the input pair (lvt 15.5/3, 5 uA each) sit between the ib1 pin and the mirror's reference device, so the reference drain follows the input common mode as the tail drain does, at no extra current or headroom. The inner loop gain is now between -0.24 and +0.04 at the five corners and the common-mode margin reads 81 to 83 deg. Matching the drains raised the tail from 83.8 to 86.8 uA, so the tail device went from 86/1 to 83/1 to hold gm1.
