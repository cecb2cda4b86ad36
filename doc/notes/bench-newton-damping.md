# Newton steps that fling a poly resistor's end

**Seen.** In the first sweep of the whole-circuit benches at reltol 1e-3 with 5 ns steps, seven
of about forty runs ran away: the clock generator's rail went to 3 to 8.5 V, the cell was driven
to 0.82 V with 220 uA flowing back into it, and the output fell to zero (load bench at fast_hot,
VIN 0.6 V, 30 us into the run; tt, VIN 0.45 V, mismatch sample 3, just after the load step;
refstep at fast_hot with no load). The circuit cannot do this: nothing in it stores energy above
2 VIN.

**Cause.** A dump of every node of the fast_hot load run shows the clock generator normal up to
31.055 us; at the next time point the node between the phase 2 hold pmos and its poly resistor is
at -2720 V and both ends of the late-branch polys at -1873 V. The kit's res_xhigh_po body
resistance, r (1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2)) with bp2 = -0.12, turns negative above
about 1300 V across a 150 um resistor and 2000 V across a 250 um one, so one newton step that
overshoots that far lands on a branch with a negative resistor, and the solution stays there. The
nodes that get flung see only gates (the late-branch ends) or a pmos drain (the hold and request
nodes), so nothing holds them near the rails within a newton step.

**Tried.**

| change | fast_hot load deck, 60 us | cpu |
|---|---|---|
| none | runs away at 30 us | 50 s |
| trapezoidal damping xmu 0.4 | runs away at 10 us | 39 s |
| reltol 5e-4 | runs through | 88 s |
| chgtol 1e-16 | runs through | 110 s |
| gear integration | runs through | 93 s |
| nodedamping | runs through | 56 s |
| six clock-generator polys as ideal resistors | runs through | |

nodedamping alone did not hold: the refstep at fast_hot, 20 pF, no load still ran away at
144 us with a late-branch end at -842 kV.

**Fix.** wk_clkgen carries a 0.25 um2 n+ diode from each of the six flung nodes to ground
(want1_b, want2_b, hold1_b, hold2_b, window1_r, window2_r). It keeps each node within a junction
drop of ground during a newton step, leaks about 1 pA, and on window1_r and window2_r it is also
the antenna diode that a 150 um poly into a gate needs. With the diodes the refstep deck that ran
away at 144 us runs through 170 us. The whole-circuit decks keep nodedamping as well.
