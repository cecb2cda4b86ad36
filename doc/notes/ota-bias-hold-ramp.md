# Early release with a 5 nA bias node

## Seen

In the first cut of the bias fed from VIN the ten native units had their gates on VIN at all times, so the split unit drew its 5 nA out of BIAS in the hold as well. On the ota bench (schematic) the slow ramp released as before, but the 100 mV/us ramp after the re-arm released the hold at VOUT 0.693, 0.804 and 0.702 V at tt, slow_cold and fast_hot, against 1.032, 1.151 and 0.927 V with the bias diode at VOUT. In a copy of the bench at tt with the inner nodes saved, BIAS sat at 0.295 V while VOUT rested at zero and rose with VOUT to 1.379 V at 271 us, with VOUT at 1.200 V. The tail and the keeper copy were off for the whole ramp. KEEP stayed at 0.30 V (0.46 V with the former bias), RELEASE rose from VOUT 0.5 V, and HOLD fell at VOUT 0.7 V.

## Cause

With VOUT below the pin, the split unit conducts backwards from the pin into BIAS, so BIAS cannot go below the pin (about 0.3 V at tt). When VOUT then rises, the gate capacitance of the bias diode, the tail and the keeper copy, about 2 pF mostly to their n-well on VOUT, carries BIAS up with it, and 5 nA pulls BIAS down by only about 3 mV/us. The keeper then has no current, and the latch is left to the coupling of its nodes.

## Fix

While held, an inverter supplied from VIN (RUN, the complement of HOLD) keeps the nine units off, and the split unit, whose gate stays on VIN, takes the whole pin current out of BIAS. BIAS can then fall to VSS with VOUT, as with the former bias. An 8/8 LVT diode is switched beside the bias diode by HOLDOUT while held, so that 50 nA gives the same VSG as 5 nA in the bias diode alone, and the tail and the keeper copy keep their currents through the release. The fast ramp now releases at VOUT 1.032, 1.152 and 0.924 V, and the slow ramp at 1.071, 1.099 and 1.065 V, against 1.069, 1.098 and 1.060 V before (ota bench, schematic). The switch is a 1/4 um LVT PMOS, because its off leakage at fast_hot flows into BIAS: with a 1/2 um switch the tail fell from 41.2 to 38.1 nA, and with 1/4 um it is 39.8 nA.
