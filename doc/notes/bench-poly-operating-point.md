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

**Fix.** benches/settled.ic and the loss bench pin the clock generator to its dead time for the
operating point: both phases, requests, windows and B lines low, both final pmos gates at VIN,
both hold nodes and every other node beside a poly resistor at a defined level, the rail near its
settled value. With that, sample 1 at tt, VIN 0.45 V holds the cell at 0.441 V and draws 8.3 uA
over the first 20 us. The clamp diodes later added to wk_clkgen (note "Newton steps that fling a
poly resistor's end") do not make the pins redundant: a CI run with only the rail given in the
settled state lost 4 of the 20 mismatch samples to an overflow in the poly model's expression
("2.32634e+191, 2 out of range for ^" at tt, VIN 0.45 V, sample 2) and four reference-step runs
to an unsettled start, so the pins stay. The benches that start from power-up (function, startup)
use uic and never solve an operating point.
