# Stage-4 source junction carried by the PNP alone

## Seen

For the recorded run with the stage-4 source junction carried by the PNP alone, the stage-4 pfets were first given as=0 and ps=0 in a copy of wk_pump. The pump bench on that copy (schematic) gave well_mult_05u = 1.04 at tt and 0.96 at slow_cold, less than the 2.8 of the cell with its source junctions, and the device's ibs stayed at 0.70 uA per pfet at tt, VIN 0.6 V, 1.5 uA of sink current.

## Cause

The kit's BSIM4 pfet_01v8_lvt does not treat as=0 together with ps=0 as no junction. A single device at tt with its source 0.7 V above its well, W 4 um, nf 2, carries 3.4 uA of source junction current with as=0 and ps=0, against 0.19 uA with as=1.388 and ps=9.39 and under 1 pA with as=1e-6 and ps=0. In this model the sidewall term dominates: with ps=0 the area term alone gives under 1 pA at as=1.388.

## Fix

The run was repeated with as=1e-6 and ps=0 on the two stage-4 pfets. Pump bench on the schematic:

| Corner | well_mult_05u | well_mult_15u | well_mult_05u with junctions | well_mult_15u with junctions |
|---|---|---|---|---|
| tt | 6.99 | 4.99 | 2.82 | 2.99 |
| slow_cold | 6.48 | 4.20 | 2.89 | 2.88 |
| fast_hot | 7.77 | 5.91 | 2.75 | 2.98 |

The in-circuit multiplication therefore lies between about 2.3 (ff with cap high, with junctions) and 7.8 (fast_hot, PNP alone), and the loop must regulate over that range.
