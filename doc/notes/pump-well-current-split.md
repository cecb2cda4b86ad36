# Well current taken from VOUT

## Seen

In the first cut the stage-4 pfets had two fingers on a shared source, so the drain p+ on VOUT in NW4 was twice the source p+ on the flying nodes. The review found that at tt, VIN 0.6 V, 1 uA, 0.70 of the 0.76 uA of sink current came from VOUT through the drain junctions, so the sink drew most of its current straight from the output, and ripple followed the pump's whole current.

## Cause

VOUT sits about 0.7 V above NW4 at all times, while a flying node reaches that level only in its own transfer. A drain junction therefore conducts for the whole period and a source junction for half of it, so equal areas already favour the drain.

## Fix

The stage-4 pfets are 4/0.35 um in two fingers on a shared drain, with the sources outside (AS 1.388 um2 against AD 0.58 um2, PS 9.39 um against PD 4.58 um), and each node carries three PNP units, as in wk_pnp. An exploration deck with the pump bench's sources and its 1.5 uA sink point at VIN 0.6 V, VOUT held at 1.2 V (schematic), split the sink current as follows.

| Corner | Sink | Drain junctions (VOUT) | Source junctions (flying nodes) | PNP bases (flying nodes) | PNP emitters |
|---|---|---|---|---|---|
| tt, 27 C | 1.475 uA | 0.481 uA (33%) | 0.787 uA (53%) | 0.211 uA (14%) | 3.12 uA |
| ss, 0 C, cap high | 1.460 uA | 0.580 uA (40%) | 0.678 uA (46%) | 0.202 uA (14%) | 2.87 uA |
| ff, 70 C, cap low | 1.495 uA | 0.416 uA (28%) | 0.904 uA (60%) | 0.184 uA (12%) | 3.15 uA |

At tt, 99% of the source junction charge and all of the emitter charge of X4A flow while X4A is transferring, and the drain junction current is spread evenly over the period. The drain current depends on VOUT - NW4 and hardly on the source area: with eight PNP units and AS 3.70 um2 it was still 0.455 uA at tt.
