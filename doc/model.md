# Behavioural model

model/wattkin.sv (module wattkin_model) is a real-number SystemVerilog model of the four-stage pump, the sink with its parasitic PNP, and the regulation loop. It runs in Icarus Verilog (`iverilog -g2012`). Its parameters come from the block benches of the same corner through the model bench, so the model follows the transistors at each corner rather than a hand calculation.

## Equations

The pump's output is the lower of its slow- and fast-switching limits, with N = 4 stages, the sink's drop I_D taken from the stage-4 flying nodes and I_OUT the current that leaves VOUT:

    V_SSL = (N+1) (V_IN - R_CTS I_D) - N (I_D + I_OUT) / (f C)
    V_FSL = (N+1) (V_IN - R_CTS (2 I_D + I_OUT))

N/(f C) is R_OUT, the pump's output resistance in the slow-switching limit. While the loop regulates, I_OUT is the load plus I_REG, the OTA's and divider's current from VOUT.

The sink is an LVT NMOS in weak inversion, and the vertical PNP of the stage-4 well multiplies its current by M, the model's beta + 1:

    I_SINK = I_SINK_REF exp((V_GATE - V_GATE_REF) / (n V_T))
    I_D = M I_SINK
    V_GATE = V_BALANCE + A_OTA (V_OUT / 3 - V_REF)

The model solves V_OUT with a fixed count of 60 halvings between 0 and (N+1) V_IN. The input power is (N+1) V_IN (I_OUT + I_D) + P_LOSS, where P_LOSS is the loss line (clock generator, booster, boost charge, drivers and flying-node parasitics).

The closed-loop gain follows "DC-DC Switched Capacitor Converters: Design and Novel Solutions for the Energy Harvesting" (EnerHarv 2024 workshop), section "Remarks on transistor level implementation":

    A_cl = 1 + ((N+1) V_IN - I_L R_OUT) / (g_m M [(N+1) R_CTS + R_OUT] V_TARG)

with g_m = A_OTA / 3 x I_SINK / (n V_T), the transconductance from VOUT to the sink current, and V_TARG = 1.2 V. budget_loop_gain takes 100 (A_cl - 1), worst over VIN 0.45 to 0.6 V and 0 to 1 uA.

| Port | Direction | Meaning |
|---|---|---|
| vin | input, real | VIN in V |
| iload | input, real | load current in A |
| regulate | input, logic | 1: the loop regulates, 0: the pump alone with the sink off |
| vout | output, real | VOUT in V |
| i_well | output, real | current taken from the stage-4 flying nodes by the sink and the PNP, in A |
| v_gate | output, real | sink gate in V |
| p_in | output, real | input power in W |
| efficiency | output, real | V_OUT I_L / P_IN |
| a_cl | output, real | closed-loop gain factor, 1e12 while the sink is off |
| fast_limit | output, logic | the fast-switching limit binds |
| in_regulation | output, logic | VOUT within 5% of 1.2 V; x while an input is unknown |

## Parameters

The model bench (`make -s model-bench`, wkmeas/model.py) runs these decks through the header and netlist that signoff supplies for the corner, with the extracted pump and the schematic blocks beside it:

| Parameter | Bench | How |
|---|---|---|
| C | benches/model_blocks.sp | AC current of one MIM capacitor of the mean plate of the eight flying capacitors in the netlist |
| R_OUT | benches/pump.sp | ((N+1) 0.5 V - 1.2 V) / pump_capacity_ua_050 |
| R_CTS | same | (R_OUT - N / (2 f C)) / (N+1), the part of R_OUT that charge sharing does not explain |
| M | same | well_mult_05u less its R_CTS term |
| n, V_GATE_REF | benches/model_blocks.sp | the sink's drain current out of NW4 against its gate, an exponential through 0.1 and 1 uA |
| A_OTA, V_BALANCE | benches/ota.sp | ota_gain_db, ota_gate_v |
| I_REG | benches/ota.sp, benches/model_blocks.sp | ota_supply_na plus the divider current at 1.2 V |
| P_LOSS | benches/loss.sp | loss_uw |

The bench then runs the model at VIN 0.5 V and 1 uA, at the pump's open point (VIN 0.45 V, 1.2 uA, sink off) and over the loop grid, and the whole circuit at VIN 0.5 V and 1 uA from the written settled state for 100 us (benches/model_circuit.sp). It prints the block figures first, so that they are judged even when the whole circuit does not settle.

Figures from `make efficiency-map` (the `.ci/run` of commit 5e2efbe gave the same), which runs `signoff sim signoff/wattkin.toml model --samples 0` at each corner (runs build/map/CORNER, commit 4b1090c, extracted pump with schematic blocks):

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| C | 2.91 pF | 3.26 pF | 2.58 pF |
| R_OUT | 0.691 MOhm | 0.621 MOhm | 0.783 MOhm |
| R_CTS | 0.80 kOhm | 1.56 kOhm | 1.35 kOhm |
| M | 2.75 | 2.81 | 2.62 |
| n | 1.68 | 1.75 | 1.61 |
| A_OTA | 480 | 508 | 404 |
| I_REG | 0.194 uA | 0.178 uA | 0.214 uA |
| P_LOSS | 0.760 uW | 0.758 uW | 1.668 uW |

R_CTS is about a thousandth of R_OUT: at 1 MHz the pump works deep in its slow-switching limit, and the fast limit never binds inside the operating range.

## Rows

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| model_agreement, model against the whole circuit at VIN 0.5 V, 1 uA | at most 15 mV | 1.72 mV | 1.36 mV | 1.15 mV |
| budget_loop_gain | at most 1.0% | 0.157% | 0.104% | 0.426% |
| model_open_agreement, open-loop model against the pump bench at VIN 0.45 V, 1.2 uA | at most 50 mV | 0.34 mV | 32.8 mV | 1.79 mV |
| model_efficiency_agreement, model less whole circuit at VIN 0.5 V, 1 uA | -3 to +3 points | -0.88 | -0.74 | -0.88 |
| pump_output_resistance, R_OUT | 0.619 to 0.792 MOhm | 0.691 | 0.621 | 0.783 |

Regulation hides most of the model's errors, because the loop sets V_OUT whatever R_OUT is. The open-loop and efficiency rows compare figures that it does not hide.

model_open_agreement allows 50 mV. The model takes R_OUT at VIN 0.5 V, where the boosted switches see about 1 V of gate drive, and extends it linearly to 0.45 V. At slow_cold the switches lose more of their drive there than the linear law says, so the model reads 33 mV high. 50 mV is less than the 60 mV half-band of the output, so a user who judges the headroom at the bottom of the VIN range from the model errs by less than the band that the specification allows.

model_efficiency_agreement allows 3 points. The map's contours are 5 points apart, and a 3 point bound keeps every point of the map within one contour of the transistors. The model reads 0.7 to 0.9 points low at the three corners. The cause of that offset has not been analysed.

pump_output_resistance keeps R_OUT inside the window that two rows of the pump bench set: pump_capacity at most 2.1 uA into 1.2 V at VIN 0.5 V gives R_OUT at least (2.5 - 1.2) V / 2.1 uA = 0.619 MOhm, and pump_open at least 1.30 V at VIN 0.45 V and 1.2 uA gives at most (2.25 - 1.30) V / 1.2 uA = 0.792 MOhm. It turns the flying capacitors' tolerance into one model figure.

## Planted fault

half_flying_capacitor (tests/faults/half_flying_capacitor.patch, applied to a copy by signoff) draws the stage-2 flying capacitor of branch A at half its area in layout/wk_pump.py, with its plates still connected. R_OUT then leaves the window at fast_hot, where the flying capacitors are smallest, and pump_output_resistance fails.

## Self-checking bench

model/wattkin_tb.sv checks 194 known points in Icarus (`make model-test`, part of `make test`). It powers the model up with unknown inputs (NaN on the real inputs and x on regulate) and requires in_regulation to be x, ramps VIN from 0 to 0.5 V in 10 mV steps and fails on any x, z or non-finite output, and checks the open-loop output, the fast-switching limit, regulated points at VIN 0.45, 0.5 and 0.6 V and an overload against hand-computed values. Any failed check ends the run with $fatal and a non-zero exit.

## Efficiency map

`make efficiency-map` runs the model bench at each corner, sweeps the model over VIN 0.45 to 0.6 V in 10 mV steps and the load from 0 to 2 uA in 0.1 uA steps (model/efficiency_map.py), and writes doc/efficiency_map.png. A point whose output falls outside 1.14 to 1.26 V is left blank. It also writes benches/peak_points.sp, the best point at tt where the sink and PNP still draw at least 0.2 uA from the stage-4 flying nodes, for the peak bench.

![Efficiency map](efficiency_map.png)

The last run (commit 4b1090c, model) gives its highest efficiency at the edge of the pump's capacity, where the sink is almost off: 37.9% at VIN 0.46 V and 1.4 uA at tt, 39.5% at 0.46 V and 1.6 uA at slow_cold, and 29.7% at 0.54 V and 1.7 uA at fast_hot, where the loss line is twice as large. With at least 0.2 uA drawn from the well the best tt point is 32.3% at VIN 0.49 V and 1.4 uA (model), which the peak bench gives as 34.1% on the transistors. Closer to the capacity edge the sink's transconductance is so low that the output recovers with the pump's own time constant: at VIN 0.49 V and 1.5 uA (0.1 uA from the well in the model) the peak bench's output was still moving 1.4 mV per 10 us after 150 us.
