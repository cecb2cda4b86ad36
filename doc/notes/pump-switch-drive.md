# Pump switches starve at the regulated output

## Seen

The first cut of wk_pump (nfet_01v8_lvt 60/0.5 um, pfet_01v8_lvt 20/0.35 um, 3.5 pF a branch) falls far short of the pump budgets. Figures are from the schematic, pump bench:

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| pump_capacity_ua_050 | 1.34 | 1.05 | 1.36 | at most 2.1 |
| pump_open_v_045 (V) | 0.64 | none, under 1.2 uA at any output | 0.95 | at least 1.30 |
| r_out_mohm at vdd | 2.49 | 3.25 | 0.54 | about 0.57 |

An exploration sweep at tt, VIN 0.5 V, output held at 1.2 V, read after 20 us and still falling, gave 1.18 uA with 20/0.5 um nfets and 8 um pfets, 1.33 uA with 60 um nfets, 1.78 uA with 60 um nfets and 20 um pfets, and 1.23 uA with both at 40 um. A 6 pF capacitor with the small switches gave 1.33 uA. Settled on the pump bench, the 60/20 um pump gives 1.34 uA, with or without the two-finger layout. At slow_cold, VIN 0.45 V, output held at 1.3 V, every size up to 100/0.5 um and 30 um pfets gave 0.53 to 0.64 uA.

## Cause

In a cross-coupled stage the nfet that recharges a flying node has its gate on the opposite flying node, which the pfet clamps near the stage output. At the end of the recharge the gate-source voltage shrinks to the stage gain, (1.2 V - VIN)/4, about 0.19 V at VIN 0.45 V. The lvt nfet is deep in weak inversion there, so the recharge stops some 0.15 to 0.3 V short of the stage input, and every stage loses that on top of its share of r_out. Width buys only a logarithmic gain, while the gate load on the flying nodes grows linearly. The slow-switching estimate behind the budgets assumes switches that settle, which they do not at a 1.2 V output.

## Fix

None within sizing. The gates were moved instead, as described in the note "Pump recharge gates taken from the next stage". That scheme was later replaced by boost pairs on every gate (note "Pump capacity window with boosted switches").
