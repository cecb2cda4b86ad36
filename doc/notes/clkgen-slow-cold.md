# Clock generator drivers at slow_cold

## What was seen

The figures below come from the schematic, on the clkgen bench.

The first sizing took each phase's feedback from its final output (P1 into the phase 2 NOR, P2 into the phase 1 NOR), with a final nfet_01v8_lvt of 80 um at L 0.5 um. It met tt (dead time 30.5 ns, 0.21 uW) and fast_hot (5.6 ns). At slow_cold the clock stopped. P2 fell only to about 0.22 V, which stayed above the input threshold of the phase 1 NOR, so P1 never rose again.

With the feedback moved to the NOR outputs and the final nfet raised to 160 um (the cell as it stands), the clock keeps running at slow_cold, but neither phase reaches half of VIN. P1 swings 0.27 V and P2 0.07 V, so the bench prints no dead time or edges there. At tt it prints 23.1 ns of dead time, 0.37 uW and 28 ns for the driver's RC. At fast_hot it prints 6.2 ns and 10 ns.

## Cause

At 0.45 V, ss and 0 C, the nfet_01v8_lvt is in weak inversion and saturates at about 45 nA per um (L 0.5 um, W 7 um or wider). The stand-in for the pump pulls up to about 18 uA from each phase just after an edge (four 3.5 pF capacitors through 100 kOhm). Slewing 14 pF by 0.45 V within 100 ns needs about 60 uA, which is more than 1 mm of nfet. The small-signal on-resistance near VDS 0 (V_T over the saturation current) looks adequate, but it does not predict these edges because they are limited by slew. Every falling edge of the chain also runs at about 20 ns for each unit of fan-out, so the NOR, the pre-driver and the final stage together take more than 300 ns.

A dead time made from gate delays spreads about 100 times between fast_hot at 0.6 V and slow_cold at 0.45 V. Without the resistor, the NOR-output feedback gave only 3.6 ns at fast_hot.

## Fix so far

Each NOR output is fed back, not its phase, so a phase that cannot complete its swing cannot stop the other one. A 40 um res_xhigh_po_0p69 in each feedback path, together with the NOR gate, gives a dead-time floor that tracks the resistor corner rather than the transistors (6.2 ns at fast_hot).

slow_cold stays open. A forward-biased p-well was tried in one run: every clock generator nfet in a deep n-well, with the p-well fed from VIN through a 0.42/4 pfet_01v8_lvt and clamped by the nfet source junctions. The p-well settled at 0.28 to 0.32 V at slow_cold, and P1 then swung to about 0.31 V with a 240 um final nfet, against about 0.15 V without the bias. tt power rose from 0.53 to 0.64 uW. A p-well tied to the gate gives 11 times the current at ss 0 C on a single device, but each 10 um of width then forward-biases about 14 uA into its junctions at ff, 0.6 V, 70 C.

## Trap

The kit's sky130_fd_pr__model__parasitic__diode_pw2dn, placed with area 2000 and perim 300 on the p-well node, held that node at 0 V. The likely cause is a unit mismatch in area and perim that makes its capacitance enormous, but this was not confirmed. When it was given area 2e-9 it had no visible effect. The p-well to deep n-well junction is therefore not modelled in the run above, and its units must be checked before it is used.

## Resolution

The cell was replaced by the boosted design described in the note "Clock generator and booster". Its final NMOS has the boost rail, about 1.75 VIN, on its gate for the whole low time of its phase, and its final PMOS has about 1.7 VIN of drive from a coupled gate. At slow_cold both phases now swing 0.434 V with 36.5 ns of dead time, edges of 6.9 ns rising and 5.3 ns falling, and the cell starts from VIN ramping from 0 (clkgen bench, schematic, run build/clkgen/sc3).
