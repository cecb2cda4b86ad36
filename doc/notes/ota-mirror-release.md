# Output dip after the hold releases

## Seen

On the startup bench at tt (VIN 0.45 V, 20 pF) the hold released at VOUT 0.99 V, GATE then followed VOUT up to 0.63 V and the output fell back to 0.92 V before it recovered. The OTA's mirror node was still at 0.04 V at the release and took about 35 us to reach 0.6 V (schematic).

## Cause

The OTA mirror is ten nfet_01v8 of 2.5/20 um, about 4 pF of gate, charged only by the input pair's current. Until it is up, the OTA cannot sink current from GATE, and the Miller capacitor lifts GATE with VOUT.

## Open

Not fixed. A smaller mirror costs DC gain, which misses at fast_hot already. Releasing on the mirror node's voltage rather than on the tail, or a cascoded mirror of less gate area, are the candidates.
