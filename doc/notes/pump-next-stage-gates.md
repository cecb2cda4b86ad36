# Pump recharge gates taken from the next stage

## Seen

With every recharge nfet gated by the opposite node of its own stage, the pump bench gave 1.34 uA at 1.2 V, VIN 0.5 V, tt (schematic), against about 2.3 uA for ideal switches. An exploration run with the real clock generator showed the stage-1 flying node recharging only to 0.41 V from a 0.49 V input, while the pfets finished their transfer in the first 150 ns of each half period. Wider nfets (120 and 200 um) and narrower pfets (4 and 8 um) moved the capacity by less than 5%.

## Cause

The pfet clamps the opposite node near the stage output within tens of nanoseconds, so the recharge nfet spends most of the half period with one stage gain, about 0.2 V, on its gate. The lvt nfet carries about 0.1 nA/um there.

## Fix

Stages 1 to 3 take each recharge gate from the next stage's node on the same phase, which swings about two stage gains above the source. Stage 4, which has no next stage, gets a small unloaded booster pair (two 0.8 pF MIMs and two 2/0.5 nfets on VOUT) whose nodes swing from VOUT to about VOUT + VIN. The pfets of stages 1 to 3 went to 4 um. The pump bench now gives 1.67 uA at VIN 0.5 V and 1.30 V open-loop at VIN 0.45 V, 1.2 uA, at tt (schematic). In exploration runs with bench phase sources, the booster alone took the capacity from 1.54 to 1.75 uA.

## Open

An nfet whose gate comes from the next stage sees about one stage gain on its gate while it should be off, so it leaks back at fast_hot; the capacity at fast_hot, VIN 0.5 V was below tt in exploration (1.60 against 1.75 uA). The slow corner stays short of the budget (about 1.1 uA at VIN 0.5 V, ss, 0 C). A booster for every stage, so that each recharge gate swings a full VIN above its source and returns to it, is the next step. Every switch now takes its gate from a boost pair instead (note "Pump capacity window with boosted switches"), and the stage-4 booster is gone.
