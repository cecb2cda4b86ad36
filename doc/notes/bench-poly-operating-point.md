# A false operating point beside a poly resistor

**Seen.** In the load bench at tt, VIN 0.45 V, mismatch samples 1 and 5
(`signoff sim signoff/wattkin.toml load --corner tt`), the cell was pulled to 0.07 V within 2 us
and drew 380 uA; the output then ran down at the rate of the divider and the OTA, and the bench
reported "output still moving, 15 mV" before the load step. The loss bench at tt showed the same
with the cell at 0.05 V and the clock generator's rail at -1.69 V.

**Cause.** The operating point that the settled state starts from put the phase 1 hold node
beside its poly resistor at -9.5e8 V. The kit's res_xhigh_po body resistance carries a voltage
coefficient, r (1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2)) with bp2 = -0.12, which turns negative for
a large enough voltage across it, so gmin stepping can settle on a root that no circuit has. From
there the transient ran away: rail, phases and B lines at -0.8 V, a final pmos and nmos on
together.

**Fix.** The node is one of the six poly ends that the clamp diodes of wk_clkgen now hold within
a junction drop of ground (note "Newton steps that fling a poly resistor's end"), so the root at
-9.5e8 V no longer exists. With the diodes and only the rail given in the settled state, sample 1
at tt, VIN 0.45 V holds the cell at 0.441 V and draws 8.5 uA over the first 30 us, and the loss
bench at tt gives 0.789 uW. Pinning every clock-generator node beside a poly in the benches'
initial state was tried first and also worked; it was dropped once the diodes made it
unnecessary. The benches that start from power-up (function, startup) use uic and never solve an
operating point.
