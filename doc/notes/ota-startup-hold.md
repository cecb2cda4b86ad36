# wk_ota start-up hold release

## Seen
Two release schemes failed in the start-up transient of benches/ota.sp (schematic). Taking the release from a copy of the mirror current leaves the hold engaged whenever FB is above VREF, because the INP side then carries no current, so a start-up overshoot would lock the sink at its held level. A copy of the bias current alone released at VOUT 0.85 V at tt, before the tail had any headroom. A third version failed its operating point at slow_cold with VOUT at 0 V (NaN on the mirror node) when the pull-down was nfet_01v8 0.42/20.

## Cause
The mirror current follows the input difference, not the tail. The bias copy conducts as soon as VOUT exceeds one VSG, but the tail needs VOUT above 0.4 V plus the pair's VSG plus about 0.1 V. The NaN comes from the kit's model at a node with every terminal at exactly 0 V and 0 C, and it goes away with a slightly different geometry.

## Fix
The release node is pulled up by a copy of the tail in series with a weak LVT device whose gate is at INN, so it conducts only once the pair would have headroom. The pull-down is 0.5/20. Release happened at VOUT 0.91 V (tt), 1.02 V (slow_cold) and 0.97 V (fast_hot), from benches/ota.sp on the schematic, with the pull-down gated by HOLD.

## Latch came up released

In the whole circuit (function bench, tt, schematic) the HOLD-gated pull-down made a latch whose power-up state followed the parasitics: RELEASE floated to 0.29 V while VIN ramped, HOLD never rose, GATE followed VOUT through the Miller capacitor and the output stalled at 0.67 V. The pull-down gate now sits on VIN, so it is weakly on from power-up and the hold always comes up engaged. The release no longer latches. While released, the copy of the tail runs into that pull-down, so the OTA draws 104 nA from VOUT at tt and 143 nA at fast_hot, where the 0.5/20 pull-down is strongest (ota bench, schematic), against 100 nA budgeted. A pull-down that follows the bias current would remove the excess.
