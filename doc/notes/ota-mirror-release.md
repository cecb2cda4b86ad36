# Output dip after the hold releases

## Seen

On the startup bench at tt (VIN 0.45 V, 20 pF, first cut, schematic) the hold released at VOUT 0.99 V, GATE then followed VOUT up to 0.63 V and the output fell back to 0.92 V before it recovered. The OTA's mirror node was still at 0.04 V at the release and took about 35 us to reach 0.6 V.

## Cause

The mirror was ten nfet_01v8 of 2.5/20 um, about 4 pF of gate, charged only by the input pair's current. On a fast ramp FB is lifted by the pair's gate capacitance, so the inp side carries little until VOUT stops, and until the mirror is up the OTA cannot sink current from GATE.

## Fix

The mirror is now six 1.5/20 a side, 3 pF of gate in all. In an exploration deck with a behavioural pump, 20 pF and no load, the output settles within 2% by 115 to 126 us, against 125 to 145 us with six 2.5/20 a side (see ota-release-windup.md). A precharge of the mirror while held was tried and dropped. Narrower devices raise the mirror so far that the inp side starves near the release.
