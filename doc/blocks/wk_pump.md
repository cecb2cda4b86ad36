# Charge pump core (wk_pump)

wk_pump is a four-stage cross-coupled charge pump. Each stage has two flying capacitors, one on each phase, a recharge NMOS that fills a flying node from the stage input while its phase is low, and a transfer PMOS that empties it into the stage output while its phase is high. The pump always runs at full strength from the free-running phases, and the sink NMOS on stage 4 takes away what the load does not need by drawing current out of NW4, the n-well of the stage-4 PMOS (note "Stage-4 parasitic PNP (wk_pnp)"). The core is drawn (layout/wk_pump.py) and is simulated on its extracted netlist in every whole-circuit bench.

| Port | Use |
|---|---|
| VIN | input of stage 1 |
| P1, P2 | phases at VIN swing, from wk_clkgen |
| B1, B2 | boosted windows, drive the recharge NMOS gates |
| B1N, B2N | complements of B1 and B2, drive the transfer PMOS gates |
| GATE | gate of the sink, from the OTA |
| VOUT | output of stage 4 |
| X4A, X4B | stage-4 flying nodes, emitters of wk_pnp |
| NW4 | stage-4 n-well, drain of the sink and base of wk_pnp |
| VSS | ground |

## Equations

In the slow-switching limit each stage adds one VIN, and each of the two branches transfers once a period, so the pump is a source of

    VOPEN = (N + 1) VIN,   R_OUT = N / (2 f C)
    I_PUMP = 2 f C ((N + 1) VIN - VOUT) / N

with N = 4 stages, f = 1 MHz and C the flying capacitance of one branch. With C = 2.91 pF, R_OUT is 0.69 MOhm, the current into 1.2 V at VIN 0.5 V is 1.89 uA, and at VIN 0.45 V an output that carries 1.2 uA stands at 1.43 V. The pump bench gives 1.88 uA and 1.42 V at tt on the extracted core, so the switches and parasitics cost about 1%.

The regulated output balances

    I_PUMP(VOUT) = I_LOAD + I_REG + M I_SINK

where I_REG is what the divider and the OTA take from VOUT (0.2 uA budgeted) and M is the in-circuit multiplication of the sink current by the well and the PNP. The sink must burn the pump's whole excess at no load and the highest VIN, and it must fall to almost nothing at 1 uA and the lowest VIN.

Each stage gains (VOUT - VIN)/N, about 0.19 V at VIN 0.45 V. That is also all the gate drive a cross-coupled switch keeps at the end of its conduction, where an LVT device carries a few nA, and the first cut of the pump lost 0.15 to 0.3 V a stage to it (note "Pump switches starve at the regulated output"). Every switch therefore takes its gate from a boost node instead. A recharge NMOS gate rests on the stage input through a keeper and is lifted by B of the opposite phase. A transfer PMOS gate rests on the next stage's output, one stage gain above its source, so that an off PMOS is reverse biased, and is pulled down by BN of its own phase. Stage 4 has no next stage, and its PMOS gates rest on VAUX from a small unloaded replica of stage 4 (design review, rows D1, D2 and G2).

## Capacity window

The flying capacitance is bounded from both sides. pump_open asks for at least 1.30 V at VIN 0.45 V with 1.2 uA drawn, the headroom corner, and pump_capacity for at most 2.1 uA into 1.2 V at VIN 0.5 V, so that the sink's burden stays bounded. From the equations the current into 1.2 V at VIN 0.5 V is 1.37 times the current into 1.3 V at VIN 0.45 V at equal capacitance, and 1.73 times across the MIM's spread of 1.265, against the 2.1/1.2 = 1.75 that the two rows allow. The capacitance can therefore move by only about 0.3% either way, and any loss that falls more at ss than at ff spends that margin (note "Pump capacity window with boosted switches"). 2.91 pF centres the window, and both rows are met with less than 1% to spare at the CI corners.

## Sizes

| Device | Size | Reason |
|---|---|---|
| flying capacitors | cap_mim_m3_1 38 x 38 um, 2.91 pF | centre of the capacity window |
| recharge NMOS | nfet_01v8_lvt 2/0.5 um | settles a flying node within 2 mV at ss, 0 C on a boost of about 0.66 V |
| transfer PMOS, stages 1 to 3 | pfet_01v8_lvt 4/0.35 um | the end-of-transfer drive is only about 0.5 V at ss, 0 C |
| transfer PMOS, stage 4 | pfet_01v8_lvt 4/0.35 um, two fingers on a shared drain, AS 1.388 um2, AD 0.58 um2 | the source p+ on the flying nodes outweighs the drain p+ on VOUT in NW4 (note "Stage-4 parasitic PNP (wk_pnp)") |
| NMOS boost capacitors | 60 fF (5.33 um square) on the opposite B phase | |
| PMOS boost capacitors | 200 fF (9.85 um square) on the own BN phase | coupling ratio about 0.9 on the gate node |
| NMOS keepers | nfet_01v8_lvt 0.42/0.5 um, cross-coupled, to the stage input | |
| PMOS keepers | pfet_01v8_lvt 0.42/1 um, cross-coupled, to the next stage output | at 0.35 um an LVT PMOS leaks 0.13 uA/um at VSG 0, ff, 70 C |
| stage output decoupling | 300 fF (12.1 um square) on V1, V2 and V3 | holds an off NMOS below 0.05 V of VGS and an off PMOS above 0.1 V of reverse bias while a stage output is otherwise held only by its switches (note "Pump stage outputs move while their switches are open") |
| VAUX replica | 100 fF flying capacitors, 0.42/0.5 NMOS, 0.42/1 PMOS gated from GP4A and GP4B | keeps VAUX 0.16 to 0.26 V above VOUT, where cross-coupled replica gates let it sag in every dead time (note "Stage-4 keeper rest level from a plain replica") |
| sink | nfet_01v8_lvt 4/2 um | its gate sits about 0.04 V lower than a 2/2 um device's, which the OTA's gain needs at fast_hot |

The stage-1 to stage-3 PMOS went from 2 to 4 um, and their boost capacitors from 60 to 200 fF, to lift the end-of-transfer VSG to 0.52 V at slow_cold. A 6 um stage-4 PMOS moved pump_open at ss with cap low by less than 1 mV.

## Layout

The core is drawn with the klayout.db script layout/wk_pump.py, in four rows of 41 um, one a stage, with branch A and branch B mirrored about the centre line. DRC is clean in both of the kit's decks, and LVS matches 66 devices and 13 ports. Each MIM top plate is contacted along one edge only, because Magic counts a full met4 plate over the capm a second time and added 4.3% to the flying capacitance, where the window allows about 0.3% (note "MIM top plates and Magic's met4 overlap"). The p-well to deep n-well junctions, about 0.1 pF a stage, are in neither the schematic nor the extraction, because the kit's junction diode stalls the transient at that area (note "Kit junction diodes stall the transient"). wk_pnp is not drawn.

![wk_pump layout](../wk_pump_layout.png)

## Measured

The figures below come from the `.ci/run` of commit 76b9864 on a clean clone. The upper table is from its `signoff run signoff/wattkin.toml`, at the corner of each column. The pump and loss benches simulate the extracted core with the schematic PNP beside it (signoff labels them "on the schematic", since wk_pnp has no layout), and the devices bench simulates the kit's devices alone. Figures named "at the corner's VIN" are at 0.5, 0.45 and 0.6 V.

| Row or figure | Bench | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| pump_open, VIN 0.45 V, 1.2 uA, sink off | pump | at least 1.30 V | 1.421 V | 1.472 V | 1.313 V |
| pump_capacity, VIN 0.5 V, into 1.2 V, sink off | pump | at most 2.1 uA | 1.881 uA | 2.094 uA | 1.661 uA |
| pump_backward, VIN 0.45 V, phases stopped | pump | at most 0.05 uA | 0.0002 uA | 0.00004 uA | 0.0070 uA |
| pump_rest_level, VAUX above VOUT | pump | at least 0.1 V | 0.194 V | 0.181 V | 0.195 V |
| pump_nmos_off, VIN 0.45 V | pump | at most 0.05 V | 0.023 V | 0.041 V | 0.009 V |
| pump_pmos_off, VIN 0.45 V | pump | at least 0.1 V | 0.157 V | 0.142 V | 0.163 V |
| well_multiplication, 0.5 uA of sink current, corner's VIN | pump | at least 1.5 | 2.77 | 2.79 | 2.69 |
| well_multiplication_high, 1.5 uA, corner's VIN | pump | at least 1.5 | 2.88 | 2.74 | 2.87 |
| sink_strength, gate 0.8 V, drain 0.7 V | devices | at least 2.7 uA | 29.8 uA | 26.4 uA | 32.7 uA |
| loss_line, VIN 0.5 V | loss | at most 0.85 uW | 0.828 uW | | |
| r_out_mohm, corner's VIN | pump | | 0.686 MOhm | 0.560 MOhm | 0.779 MOhm |
| pump current into 1.2 V at VIN 0.45 V, sink off | pump | | 1.517 uA | 1.672 uA | 1.341 uA |
| nmos_drive_v, recharge gate drive | pump | | 0.692 V | 0.708 V | 0.672 V |
| pmos_drive_v, transfer gate drive | pump | | 0.515 V | 0.515 V | 0.523 V |
| sink transconductance at 0.5 uA | pump | | 10.1 uS | 10.5 uS | 9.5 uS |

slow_cold takes the high MIM corner and fast_hot the low one, and R_OUT follows N/(2 f C) with the MIM corner about the 0.687 MOhm of the typical 2.91 pF. The loss line at tt is the input power above five times VIN times the output current with the output held at 1.2 V and the sink off. It counts the clock generator, the boost lines and the pump's switching, against the 0.85 uW of the efficiency budget (design review, row R6).

The drawn core has its own configuration, which lists wk_pump alone; its pump bench includes the schematic PNP beside the extracted netlist, outside LVS. In the same `.ci/run`, `signoff run signoff/wk_pump.toml` ends SIGNOFF PASS: DRC with no violation, LVS with 66 devices and 13 ports matched, 932.9 fF of extracted wiring capacitance and 23747 um2 of area, and its planted fault sink_drain_off_nw4 (the sink's drain moved off NW4 in the layout) is caught by LVS. Its one row runs the pump bench on the extracted core at VIN 0.45 V:

| Row | Limit | tt | slow_cold_cap_low | fast_hot_cap_low |
|---|---|---|---|---|
| pump_headroom, VIN 0.45 V, 1.2 uA, sink off | at least 1.26 V | 1.421 V | 1.305 V | 1.313 V |

## Not met

- At the crossing ff, cap high, 70 C, VIN 0.5 V, pump_capacity is 2.104 uA against 2.1 uA (`make crossings`, extracted pump, document "Crossings", section "Block benches"). pump_open at fast_hot with cap low has 1% to spare, so a smaller capacitor would move the miss to the other end of the window.
- In the whole circuit the pump gives 1.282 uA into 1.2 V at fast_hot, VIN 0.45 V, against 1.341 uA on this bench, so circuit_capacity leaves 1.119 uA for a load against 1.13 uA in the `.ci/run` of commit 76b9864 (signoff/pending, note "Pump capacity in the whole circuit"). Two thirds of the loss is the pump's phase charge and the clock generator's current through the cell's 1 kOhm, which this bench's phase sources skip. The four loaded rows at that point are met with the shunt that is left.
