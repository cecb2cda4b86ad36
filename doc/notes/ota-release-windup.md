# GATE wound down after the release (F1)

## Seen

The function bench at tt, 0 C, VIN 0.5 V, 1 uA (first cut, schematic, a copy of the deck with GATE, HOLD and the OTA's inner nodes saved) released the hold at 209 us with VOUT at 0.84 V and GATE at 0.40 V. HOLD stayed below 9 uV for the rest of the run, so the hold neither failed to release nor re-engaged. VOUT then climbed at 2.2 to 2.7 mV/us while FB sat below VREF, and the OTA pulled GATE down to 0.21 V at 317 us. VOUT crossed 1.2 V at about 350 us and reached 1.284 V at 400 us, with GATE back only at 0.455 V.

The ota bench shows the same with the first cut's OTA and its nfet_01v8 sink copy: on a 3 mV/us ramp GATE falls from 0.405 V at the release (0.853 V) to 0.281 V at tt, 0 C, and from 0.384 to 0.122 V at tt, 27 C (schematic).

## Cause

The OTA and the Miller capacitor form an integrator. Released near 0.85 V with the output still 0.35 V short, it integrates the error and winds GATE down, since the Miller current of a slow ramp (3 pF x 2.5 mV/us, about 8 nA) is smaller than the OTA's pull-down. Once VOUT passes the target the error is small, and the OTA lifts GATE at only 1 to 3 mV/us (gate_slew_mv_per_us with VOUT 3% high), so the output runs on. At 27 C the first cut recovered in time, at 0 C the sink needs a higher GATE and it did not.

## Fix

The hold now releases just below the target on a slow ramp: its sense shares the tail with the pair, so it needs FB within about 30 mV of VREF as well as an established tail (see ota-startup-hold.md). On a fast ramp FB is lifted by the pair's gate capacitance and the release follows the tail alone, which is harmless because the Miller current then exceeds the OTA's pull-down.

| Figure (ota bench, schematic) | tt | tt 0 C | slow_cold | fast_hot |
|---|---|---|---|---|
| hold_release_v | 1.070 | 1.077 | 1.099 | 1.062 |
| release_gate_v | 0.281 | 0.302 | 0.291 | 0.249 |
| release_gate_min_v, up to the target | 0.260 | 0.285 | 0.282 | 0.215 |

GATE now falls by 9 to 34 mV after the release. The first cut's OTA in the same bench let it fall by 124 mV at tt, 0 C, 262 mV at tt and 255 mV at fast_hot. An exploration deck with a behavioural pump in place of the pump (1.45 to 2.2 uA at 1.2 V, 0.6 to 0.8 MOhm and well current 1.5 to 2.3 times the sink current, by corner), 100 pF and 1 uA, settled within 2% by 80 to 163 us at tt, slow_cold, fast_hot and tt, ss and ff at 0 and 70 C, with at most 2.5% overshoot. It is no substitute for the function bench.

## Mirror after the release

With six 2.5/20 mirror devices a side, the same exploration deck at 20 pF and no load dipped from 1.2 to 1.0 V after the first peak and took 135 us to settle. On a fast ramp FB is lifted, the inp side starves, and the mirror's 5 pF of gate is still low at the release, so the OTA can push GATE up but not pull it down. A precharge of the mirror from the bias while held did not help (133 us). Six 1.5/20 devices a side bring it to 115 to 126 us.

Two variants failed on the way (same exploration deck, schematic). Six 1/20 devices with a 25 nA precharge regulated at 1.30 V at fast_hot, because the LVT PMOS that switched the precharge leaked at VSG = 0 (about 70 nA/um at ff, 70 C), and they let the hold go at VOUT 0.86 V at tt, 70 C, where the high mirror (0.755 V against a tail at 0.777 V) starved the inp side and handed its current to the sense.
