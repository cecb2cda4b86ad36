# Stage-4 parasitic PNP (wk_pnp)

The p+ sources of the stage-4 transfer PMOS sit on the flying nodes X4A and X4B inside their own n-well NW4, which lies in the p substrate. Together they form a vertical PNP with its emitters on the flying nodes, its base on NW4 and its collector on VSS. The regulator relies on this device. The sink NMOS draws current out of NW4, and each unit of base current takes several units of charge out of the flying node that is transferring, which then never reaches VOUT. wk_pnp places that PNP in the schematic. It is never drawn, because in silicon it is the pump's own well.

| Port | Use |
|---|---|
| X4A, X4B | emitters, the stage-4 flying nodes |
| NW4 | base, the stage-4 n-well, drained by the sink |
| VSS | collector, the substrate |

## Multiplication

The sink current I_SINK reaches NW4 along three paths: the drain junctions of the stage-4 PMOS from VOUT (I_DRAIN), their source junctions from the flying nodes (I_JUNCTION) and the PNP bases (I_BASE). Each path takes its current out of the charge that would have reached VOUT, and the PNP also takes its collector current, beta I_BASE, to the substrate. The pump's output therefore drops by

    M I_SINK = I_DRAIN + I_JUNCTION + (beta + 1) I_BASE,   M = 1 + beta I_BASE / I_SINK

so the in-circuit multiplication M is set by the share of the sink current that the PNP bases carry, not by beta alone. The loop needs M of at least 1.5 (design review, row R8), and the sink is sized for the pump's largest excess over 1.5.

An exploration deck with the pump bench's sources, a 1.5 uA sink point and VIN 0.6 V, with VOUT held at 1.2 V (schematic), split the sink current as follows (note "Well current taken from VOUT"). The bases carry 12 to 14% of it, and the emitters about twice the sink current.

| Corner | Sink | Drain junctions | Source junctions | PNP bases | PNP emitters |
|---|---|---|---|---|---|
| tt, 27 C | 1.475 uA | 0.481 uA (33%) | 0.787 uA (53%) | 0.211 uA (14%) | 3.12 uA |
| ss, 0 C, cap high | 1.460 uA | 0.580 uA (40%) | 0.678 uA (46%) | 0.202 uA (14%) | 2.87 uA |
| ff, 70 C, cap low | 1.495 uA | 0.416 uA (28%) | 0.904 uA (60%) | 0.184 uA (12%) | 3.15 uA |

With the tt split, M = 1 + 13.8 x 0.211 / 1.475 = 2.97.

The drain junctions face VOUT, which sits about 0.7 V above NW4 for the whole period, while a flying node reaches that level only during its own transfer. The drain share is taken from VOUT continuously, so it adds to the ripple. The stage-4 PMOS is therefore drawn as two fingers on a shared drain with the sources outside (AS 1.388 um2 against AD 0.58 um2), so that the flying node that transfers carries about two thirds of the well current (design review, row D4).

With the source junctions removed from the schematic (as = 1e-6, ps = 0), so that the PNP alone carries the flying nodes' share, the pump bench on the schematic gave M of 4.2 to 7.8 (note "Stage-4 source junction carried by the PNP alone"). The kit's BSIM4 PMOS does not treat as = 0 with ps = 0 as no junction, which is why that run uses as = 1e-6. The in-circuit multiplication therefore lies between about 2.3 (ff with cap high, with the junctions) and 7.8, and the loop must regulate over that range.

## Sizes

Each flying node carries three sky130_fd_pr__pnp_05v5_W0p68L0p68 units, 1.387 um2 of emitter against the 1.388 um2 source area of its stage-4 PMOS, so the schematic's emitter is the p+ that the layout actually has. More emitter area would not move the drain share. With eight units and AS 3.70 um2 the drain junctions still carried 0.455 uA at tt.

The PNP has no layout of its own and is outside LVS. The drawn pump core holds the source p+ and NW4, and LVS of wk_pump checks that the sink's drain lands on NW4 (the planted fault sink_drain_off_nw4).

## Measured

The PNP has no bench of its own. Its multiplication is measured on the pump bench as the drop of the pump's output current over the sink current, with the output held at 1.2 V at the corner's VIN. The figures below come from the `.ci/run` of commit 4526a2a on a clean clone, on the extracted pump core with this schematic PNP beside it. The first two rows come from `signoff run signoff/wattkin.toml` at tt, slow_cold and fast_hot (VIN 0.5, 0.45 and 0.6 V), the last two from `signoff run signoff/wk_pump.toml` at tt, slow_cold_cap_low and fast_hot_cap_low (all at VIN 0.45 V).

| Row or figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| well_multiplication, 0.5 uA of sink current | at least 1.5 | 2.77 | 2.79 | 2.69 |
| well_multiplication_high, 1.5 uA of sink current | at least 1.5 | 2.88 | 2.74 | 2.87 |
| NW4 at 0.5 uA and at 1.5 uA of sink current | | 0.506 V, 0.447 V | 0.448 V, 0.388 V | 0.601 V, 0.539 V |
| GATE at 0.5 uA and at 1.5 uA of sink current | | 0.454 V, 0.507 V | 0.493 V, 0.544 V | 0.405 V, 0.463 V |

| Figure, wk_pump configuration, VIN 0.45 V | tt | slow_cold_cap_low | fast_hot_cap_low |
|---|---|---|---|
| multiplication at 0.5 uA of sink current | 2.73 | 3.22 | 2.63 |
| multiplication at 1.5 uA of sink current | 2.82 | 2.96 | 2.79 |

The planted fault ordinary_stage4_well ties NW4 to VOUT, as in an ordinary stage, in the schematic and the layout. In the same run signoff caught it through well_multiplication_high, which fell to 1.00 at tt.

## Not met

Every row that the PNP enters is met. The drawn pump's configuration lists wk_pump alone, and its pump bench includes this schematic beside the extracted netlist, outside LVS, so pump_headroom is judged on the extracted netlist (1.421, 1.305 and 1.313 V against 1.26 V at tt, slow_cold_cap_low and fast_hot_cap_low in the `.ci/run` of commit 4526a2a, which ends that configuration in SIGNOFF PASS). The PNP's gain in silicon rests on the kit's pnp_05v5 model.
