# Stage-4 keeper rest level from a plain replica

## Seen

VAUX, the rest level of the stage-4 pfet gates, first came from a plain cross-coupled replica of stage 4 on V3 (100 fF flying capacitors, 0.42/0.5 nfets, 0.42/1 pfets). On the pump bench at fast_hot (schematic) it gave vaux_above_vout_v = 0.145 V and backward_ua = 0.047 uA against a limit of 0.05 uA. In an exploration deck at ff, 70 C, cap low, VIN 0.45 V, VOUT held at 1.2 V, VAUX fell to 1.12 V, below VOUT, within 2.5 us of stopping the phases, and the current drawn from VOUT rose to 0.10 uA.

## Cause

In the dead time both replica flying nodes are low, so both replica pfets have their gates one VIN below VAUX and conduct from VAUX back into the replica. VAUX carries only about 10 fF of wells, junctions and wire, so it sags by tens of mV in every dead time during normal pumping, and it collapses once the phases stop.

## Fix

The replica pfets take their gates from the stage-4 boost nodes (GP4B for the replica node on P1, GP4A for the one on P2), which are low only inside their own B window and rest at VAUX otherwise. The same bench at fast_hot now gives vaux_above_vout_v = 0.195 V and backward_ua = 0.006 uA, and VAUX holds after the phases stop.

VAUX sits VIN less one stage gain above VOUT. With VOUT held at 1.2 V and the sink off it is 0.22 to 0.26 V above VOUT at VIN 0.45 V, 0.26 to 0.32 V at 0.5 V and 0.39 V at 0.6 V (fast_hot). At the open-loop point at VIN 0.45 V, where VOUT is 1.30 to 1.50 V, it is 0.16 to 0.22 V. A replica on V3 cannot stay 0.25 V above VOUT at VIN 0.45 V.
