# Kit junction diodes stall the transient

## Seen

With the p-well to deep n-well junctions of wk_pump drawn as sky130_fd_pr__model__parasitic__diode_pw2dn (264 um2, 100 um), the pump bench stopped in its first 20 ns at tt with "Timestep too small". sky130_fd_pr__diode_pw2nd_05v5 of the same size failed the same way. A lone pw2dn diode driven through 1 kOhm by a 0.2 V step fails too at areas of tens of um2, and runs at 1 um2. Seen in exploration decks at tt, outside the project's benches.

## Cause

Not isolated. The diode's operating point is sane (about 0.1 pF, 1 pA), so the fault lies in its transient charge at large area.

## Fix

wk_pump carries no p-well junction elements. The p-well to deep n-well capacitance (about 0.1 pF a stage, on the interstage nodes and VOUT) is left out of the schematic until the layout is extracted.
