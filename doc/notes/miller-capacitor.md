# Miller capacitor and power-up time

## Seen

With 12 pF from GATE to VOUT, a copy of the function bench at tt (100 pF, 1 uA, schematic) released the hold at 0.82 V and then reached only 1.14 V after 300 us. With 6 pF it reached 1.19 V at 290 us.

## Cause

After the release the output can only rise as fast as the OTA moves GATE against the Miller capacitor, and near the target the OTA works in its linear range, so the output approaches with 3 C / gm. At 25 nA a side gm is about 0.7 uS, which gives 52 us for 12 pF.

## Fix

3 pF (38.7 um square). The refstep bench at tt then shows under 0.3% overshoot at 20 and 100 pF, with and without load (schematic).
