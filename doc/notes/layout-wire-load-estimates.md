# LVS of the drawn core and the wire-load estimates

## Seen

`signoff run signoff/wk_pump.toml --out build/layout/full_wt` fails lvs with "the schematic holds ideal elements, which can't be drawn: CW1A, CW1B, CWN1A, CWN1B, CWP1A and 22 more". drc, pex and the bench itself run.

## Cause

ip/wk_pump.spice still holds its 27 ideal capacitors to VSS: 20 fF on each flying node and 5 fF on each boost node, on each replica node and on VAUX. LVS compares a drawn cell with kit devices only, so the schematic cannot be matched as written.

## Fix

The estimates must leave ip/wk_pump.spice now that the core is drawn, as for any drawn block. This file belongs to the pump's schematic and is unchanged here. In a copy of the project with only those 27 lines taken out, the drawing matches in 66 devices and 13 ports (run build/layout/full_copy in that copy). The bench is not affected, because it simulates the extracted wk_pump in both cases.
