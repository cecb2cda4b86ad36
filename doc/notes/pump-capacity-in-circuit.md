# Pump capacity in the whole circuit

## Seen

The capacity bench (benches/capacity.sp) holds the whole circuit's output at 1.2 V with GATE at ground, starting from the settled state, and meters the pump's, the OTA's and the divider's VOUT connections. The pump gives 3.6 to 4.9% less current than the pump bench at the same corner and cell voltage. At fast_hot, VIN 0.45 V, 1.062 uA was left for a load, against the 1.13 uA that the circuit_capacity row asks for (the 1 uA load and the 0.13 uA of shunt that the design review's budget keeps for the loop's gain at the weakest point). Every figure is from the extracted pump core with the other blocks as schematics, before the changes below, from `signoff sim signoff/wattkin.toml capacity --corner CORNER --samples 0 --at vdd=VIN` and the pump bench at the same corner.

| Corner | VIN | Pump bench | Pump in the circuit | Regulator | Left for a load |
|---|---|---|---|---|---|
| tt | 0.45 V | 1.517 uA | 1.458 uA | 0.193 uA | 1.265 uA |
| tt | 0.5 V | 1.881 uA | 1.813 uA | 0.193 uA | 1.620 uA |
| slow_cold | 0.45 V | 1.672 uA | 1.592 uA | 0.178 uA | 1.414 uA |
| slow_cold | 0.5 V | 2.094 uA | 2.017 uA | 0.178 uA | 1.839 uA |
| fast_hot | 0.45 V | 1.341 uA | 1.275 uA | 0.213 uA | 1.062 uA |
| fast_hot | 0.5 V | 1.661 uA | 1.587 uA | 0.213 uA | 1.375 uA |

## Cause

Most of the gap is the cell's 1 kOhm. The pump bench drives its phases from the source ahead of that resistance, but in the circuit the phase drivers draw from the pin. The pump's own phase charge (about four times the output current) and the clock generator's own current both pass through the 1 kOhm. At fast_hot, VIN 0.45 V, the pin sits 9.4 mV below the cell, and each phase ends its high time at the pin level. Each millivolt of phase amplitude costs about four millivolts of open-circuit output, because four stages are driven, so the pump loses about 4% of its 1.05 V excess over 1.2 V.

Each part was measured on a copy of the capacity deck in which one part of the real drive was replaced by the pump bench's ideal drive. The shift sources that did this return the pump's current into the clock generator's lines, so the clock generator still carries its real load.

| Part replaced | fast_hot, VIN 0.45 V | tt, VIN 0.5 V |
|---|---|---|
| none | 1.2747 uA | 1.8131 uA |
| clock generator supplied from the cell ahead of the 1 kOhm | +0.0541 uA | +0.0677 uA |
| phases scaled to the cell's level, real waveform | +0.0435 uA | +0.0555 uA |
| pump VIN through its own 1 kOhm, as on the pump bench | +0.0150 uA | +0.0207 uA |
| phases as 2 ns rectangles at the pin's level and real timing | +0.0131 uA | +0.0044 uA |
| B and BN lines scaled to 1.8 times the cell's level | +0.0007 uA | +0.0002 uA |
| B and BN lines as 2 ns rectangles at the rail's level | +0.0025 uA | 0 |
| every line as on the pump bench, at the real timing | +0.0564 uA | +0.0581 uA |
| every line as on the pump bench, at the bench's timing | +0.0576 uA | +0.0611 uA |
| pump bench | +0.0660 uA | +0.0680 uA |

The clock generator draws 8.15 uA from the pin at fast_hot and 8.80 uA at tt. About 5.1 and 7.3 uA of this is the pump's phase charge, which any driver fed from the cell must carry, so that part (about 51% of the gap at fast_hot and 82% at tt) belongs to the source impedance and not to the clock generator. The rest (about 3.0 uA at fast_hot, 1.5 uA at tt) is the clock generator's own current, about 31% and 17% of the gap. At fast_hot the phase waveform costs another 1% through two offsets at the end of its windows. The low level stays 1.2 mV above ground because the final PMOS leaks 0.83 uA at VSG = 0. The high level ends 1.3 mV below the pin. The B levels and edges, the dead time and the B timing each cost less than 0.3%.

## Attempts

Each figure is circuit_load_ua at fast_hot, VIN 0.45 V, from `signoff sim signoff/wattkin.toml capacity --corner fast_hot --at vdd=0.45 --samples 0` on the cells of that attempt.

| Change | Left for a load | Kept |
|---|---|---|
| as built | 1.062 uA | |
| OTA bias drawn from VIN through a native split, about 50 nA less from VOUT (notes "IBIAS pin headroom with the bias fed from VIN" and "Early release with a 5 nA bias node") | 1.113 uA | yes |
| the same with the n-well of the clock generator's eight final PMOS fingers on the rail in place of VIN, which cuts their leakage at VSG = 0 from 0.83 to 0.25 uA | 1.120 uA | no |
| the same with the final PMOS gate keepers 4 um long in place of 1 um | 1.119 uA | no |

With the n-well on the rail the body effect weakens the final PMOS at ss. In the clock generator bench at the crossing ss with low capacitors, 0 C, VIN 0.45 V, P1 then sags to 0.396 V (89% of VIN) while B1 is up, against 0.405 V with the well on VIN, and the bench reads the sag as the fall of P1, which gives a boost margin of -398 ns. That change was therefore not kept. The wells went on the rail later with 14 um of final PMOS and larger coupling capacitors, for the efficiency at ff, 70 C with high capacitors, and circuit_capacity at fast_hot, VIN 0.45 V is now 1.119 uA (note "Final PMOS leakage at ff, 70 C with high capacitors").

The pump's capacitance cannot grow, because pump_capacity on the pump bench (2.094 uA against 2.1 uA at slow_cold, VIN 0.5 V) binds it, and the divider's 100 nA is the specification's. With the clock generator's own current and its phase offsets removed as well, the fast_hot figure would rise by at most about 2.3%. circuit_capacity therefore stays on signoff/pending, with these three attempts as its out_of_reach records. The load step at fast_hot, VIN 0.45 V settles with the 0.11 uA of shunt that is left, once the load bench runs long enough for the loop's slow swing (note "Slow recovery from the load step at fast_hot, VIN 0.45 V").

## Final figures

In the `.ci/run` of commit 76b9864 on a clean clone, with the final PMOS of the clock generator in an n-well on the rail, the capacity bench gives the figures below (extracted pump core, other blocks as schematics). The pump bench's figures are from the same run.

| Corner | VIN | Pump bench | Pump in the circuit | Regulator | Left for a load |
|---|---|---|---|---|---|
| tt | 0.45 V | 1.517 uA | 1.456 uA | 0.145 uA | 1.312 uA |
| tt | 0.5 V | 1.881 uA | 1.811 uA | 0.145 uA | 1.666 uA |
| slow_cold | 0.45 V | 1.672 uA | 1.560 uA | 0.131 uA | 1.429 uA |
| slow_cold | 0.5 V | 2.094 uA | 2.013 uA | 0.131 uA | 1.882 uA |
| fast_hot | 0.45 V | 1.341 uA | 1.282 uA | 0.162 uA | 1.119 uA |
| fast_hot | 0.5 V | 1.661 uA | 1.593 uA | 0.162 uA | 1.431 uA |

circuit_capacity misses only at fast_hot, VIN 0.45 V, by 11 nA. In the same run the load bench at that point settles after the load step in 64 us with one overshoot, 1.1987 V at 1 uA and 1.49 mV/uA.
