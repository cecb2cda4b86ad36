# Wattkin regulated charge pump

Wattkin is a regulated charge pump for SKY130 that lifts a single photovoltaic cell, 0.45 to 0.6 V, to a 1.2 V rail within 5% for the power-management unit of a duty-cycled sensor node. It carries up to 1 uA of load from 0 to 70 C. A four-stage cross-coupled pump runs at full strength from a free-running 1 MHz clock, and the regulation is in parallel with the load. An OTA compares a third of VOUT with a 0.4 V reference and drives a sink NMOS that draws current out of the n-well of the last stage's PMOS devices. The p+ sources on the stage-4 flying nodes, that n-well and the substrate form a vertical PNP, so the charge that the sink takes from the flying nodes is about three times its own current, and the pump's excess is returned to ground before it reaches VOUT. The clock is never gated.

Every pump switch takes its gate from a boost node. The clock generator doubles its own supply to a rail of about 1.9 VIN and drives four boosted lines: B1 and B2, high inside their phase, and their complements B1N and B2N. Each recharge NMOS and each transfer PMOS therefore has close to 2 VIN of gate drive even at ss, 0 C.

## Block diagram

```
                CLK (1 MHz, VIN swing)
                 |
                 v
 VIN --+----> wk_clkgen ---- P1, P2 --------->+-------------------------------+
       |      rail 1.9 VIN   B1, B2 --------->| wk_pump                       |
       |                     B1N, B2N ------->| four stages, 2.91 pF a branch |-----+----> VOUT
       +------------------------------------->| stage 1 input                 |     |
       |                                      | X4A  X4B      NW4      GATE   |     |
       |                                      +--|----|--------|--------^-----+     |
       |                                       wk_pnp: emitters, base   |           |
       |                                       collector to VSS         |           |
       |                                                                |           |
       |                      VREF 0.4 V ---> INN                       |           |
       |                     IBIAS 50 nA ---> wk_ota (from VOUT)   OUT -+           |
       +------------------------------------> start-up hold (from VIN)  |           |
                                              INP <--- FB ---+          +- 2.2 pF --+
                                                             |                      |
                                                          wk_divider <--------------+
                                                          T2 T1 T0
```

The OTA runs from VOUT, and its start-up hold and nine tenths of its bias current from VIN. The 2.2 pF Miller capacitor joins GATE to VOUT. The pump and its sink are drawn as the pump core. The PNP is the pump's own well and is never drawn. The clock generator, OTA and divider exist as schematics.

| Block | Note |
|---|---|
| wk_clkgen | [Clock generator](blocks/wk_clkgen.md) |
| wk_pump | [Charge pump core](blocks/wk_pump.md) |
| wk_pnp | [Stage-4 parasitic PNP](blocks/wk_pnp.md) |
| wk_ota | [Error amplifier and start-up hold](blocks/wk_ota.md) |
| wk_divider | [Feedback divider](blocks/wk_divider.md) |

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VIN | supply | 0.45 to 0.6 V | the photovoltaic cell |
| VSS | ground | 0 V | |
| CLK | input | 1 MHz, VIN swing | free-running clock, never gated, about 1.1 pF of load |
| VREF | input | 0.4 V | reference |
| IBIAS | bias | 50 nA sunk out of the pin, at 0.22 V or more with VIN 0.45 V | bias of the OTA, about 45 nA of it drawn from VIN and 5 nA from VOUT |
| T2, T1, T0 | input | static, strapped to VOUT or VSS | trim code with T2 as the most significant bit, code 4 (T2 high) untrimmed |
| VOUT | output | 1.2 V | the regulated rail |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| VIN | 0.45 V | 0.5 V | 0.6 V |
| Temperature | 0 C | 27 C | 70 C |
| Load current | 0 | | 1 uA |
| Load capacitance | 20 pF | | 100 pF |
| CLK frequency | | 1 MHz | |

The benches feed VIN from the cell through 1 kOhm with 1 nF at the pin, CLK through 1 kOhm, and VREF through 10 kOhm. The IBIAS sink is an nfet_01v8 mirror of 1/4 um devices fed by 50 nA. The load is a current sink with the compliance of a real one.

The trim changes VOUT by about +1.0% a code, rising with the code. Code 0 gives -3.8% and code 7 +3.2% against code 4. Every whole-circuit figure below is at code 4.

## Corners and runs

| Corner | Process | Resistors and capacitors | Temperature | VIN |
|---|---|---|---|---|
| tt | tt | typical | 27 C | 0.5 V |
| slow_cold | ss | high | 0 C | 0.45 V |
| fast_hot | ff | low | 70 C | 0.6 V |

A row that names VIN levels runs each of them at the corner's process, passives and temperature. The drawn pump core has its own configuration (signoff/wk_pump.toml), whose slow and fast corners take the low MIM corner, where the pump is weakest: slow_cold_cap_low (ss, low passives, 0 C, 0.45 V) and fast_hot_cap_low (ff, low passives, 70 C, 0.6 V).

Every figure in the tables below, except the crossings and the plots, comes from the `.ci/run` of commit 76b9864 on a clean clone, which ran `signoff run signoff/wattkin.toml` and `signoff run signoff/wk_pump.toml` through `make test`, at the corner of each column. The Bench column names the deck under benches/ that made the figure. The whole-circuit benches (function, ramp, startup, load, refstep, capacity and peak) simulate the drawn pump core on its extracted netlist beside the schematics of the PNP, the clock generator, the OTA and the divider, at trtol 3 with the KLU solver (note "Turn latches flipped by the time step"). signoff labels such figures "on the schematic", since schematic blocks are present, and the tables below call them "extracted pump". Block figures name their own view. The model rows come from the model bench of the same run (section "Behavioural model"). The function, ramp and startup benches start from zero. The load, refstep, capacity and peak benches start from a written settled state, and the load and refstep benches step only once the output has settled and run on until it has settled again. The waveforms of this run were not kept in the project.

## Whole circuit

All whole-circuit figures are from the extracted pump with the other blocks' schematics. A row with VIN levels gives its figures in the order of the levels.

| Row | Condition | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|
| function_tt | power-up, 1 uA, 100 pF, VIN 0.5 V | 1.14 to 1.26 V | 1.1991 V | | | function |
| function | power-up, 1 uA, 100 pF, corner's VIN | 1.14 to 1.26 V | 1.1991 V | 1.1993 V | 1.1993 V | function |
| output_noload | no load, VIN 0.45, 0.5, 0.6 V | 1.14 to 1.26 V | 1.1980, 1.1981, 1.1981 V | 1.1987, 1.1990, 1.1989 V | 1.2002, 1.2003, 1.2005 V | load |
| output_load | 1 uA, VIN 0.45, 0.5, 0.6 V | 1.14 to 1.26 V | 1.1981, 1.1977, 1.1978 V | 1.1976, 1.1977, 1.1979 V | 1.1987, 1.1987, 1.1983 V | load |
| efficiency | VIN 0.5 V, 1 uA, clock generator and drivers counted | at least 18% | 22.5% | 20.5% | 22.3% | load |
| load_regulation | 0 to 1 uA, VIN 0.45, 0.5, 0.6 V | at most 30 mV/uA | 0.11, 0.43, 0.28 | 1.10, 1.30, 1.00 | 1.49, 1.69, 2.16 | load |
| ripple | VIN 0.6 V, 1 uA, 100 pF | at most 20 mV p-p | 8.2 mV | 8.6 mV | 7.7 mV | load |
| noload_power | VIN 0.5 V, no load | at most 15 uW | 5.37 uW | | | load |
| loadstep_settle | 0 to 1 uA, 100 pF, within 2%, VIN 0.45, 0.5, 0.6 V | at most 100 us | 32, 16, 0 us | 21, 0, 0 us | 64, 29, 0 us | load |
| loadstep_overshoots | same | at most 2 | 0, 0, 0 | 0, 0, 0 | 1, 0, 0 | load |
| startup_settle | VIN step 0 to 0.45 V, 20 pF, no load, within 2% | at most 150 us | 91 us | 107 us | 92 us | startup |
| startup_overshoot | same | at most 10% | 0.008% | 1.27% | 0.008% | startup |
| device_voltage | same, largest voltage across a device terminal pair | at most 1.98 V | 1.516 V | 1.502 V | 1.470 V | startup |
| device_voltage_high | VIN step to 0.6 V | at most 1.98 V | | | 1.636 V | startup |
| stability | 1% reference step, 20 and 100 pF, 0 and 1 uA, overshoot of the clock-period mean | at most 20% | 0.64 to 0.86% | 0.74 to 1.14% | 0.92 to 1.04% | refstep |

The specification states noload_power at the typical corner only. At the load step the settling time is counted from the step to the last clock period outside 2% of the final value, and an overshoot is a change of side of the clock-period mean outside a dead band of 0.2% of the final value. The startup bench at fast_hot steps VIN to 0.45 V, as the row states.

Start-up on ramps of the cell, rows of the project, 1 uA into 100 pF. The ramp bench ramps the cell from 0 to the corner's VIN in 300 us; the function bench ramps it in 10 us.

| Row | Condition | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|
| ramp_output | settled output after the 300 us ramp | 1.14 to 1.26 V | 1.1991 V | 1.1993 V | 1.1993 V | ramp |
| ramp_settle | within 2% after the end of the 300 us ramp | at most 250 us | 75 us | 167 us | 52 us | ramp |
| ramp_fast_settle | within 2% after the end of the 10 us ramp | at most 250 us | 127 us | 189 us | 103 us | function |

The overshoot after the 300 us ramp is 2.3, 3.2 and 2.8% at tt, slow_cold and fast_hot, and after the 10 us ramp 2.3, 3.2 and 2.8%. A slower ramp of 3 ms and a shadow that takes the cell to 0.25 V and back were run outside CI (document "Crossings", section "Start-up cases").

The load bench prints the efficiency at every VIN, although only VIN 0.5 V has a row:

| VIN | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.45 V | 30.5% | 28.4% | 29.7% |
| 0.5 V | 22.5% | 20.5% | 22.3% |
| 0.6 V | 13.8% | 12.5% | 13.9% |

At the crossing of the ff process with high resistors and capacitors at 70 C, VIN 0.5 V, where the pump is strongest and the leakage largest, the load bench gives 18.62% at 1 uA (sixth `make crossings` run, cells of commit 76b9864, extracted pump; document "Crossings", section "Load bench at ff_caphigh_hot").

Noise was not simulated. No bench runs a .noise analysis, so this datasheet gives no noise figure.

## Mismatch

The mismatch run is the load bench at tt with ten fixed-seed samples at each of VIN 0.45 and 0.6 V, on the extracted pump with schematic blocks. The budget rows split the 5% window into shares and judge the mean and 3 sigma of each share over the samples at each VIN. Over both VIN levels, the output rows give the lowest and highest sample, and the budget rows the lowest mean less 3 sigma and the highest mean plus 3 sigma.

| Row | Limit | Figure |
|---|---|---|
| output_noload_mismatch | 1.14 to 1.26 V | 1.1945 to 1.2024 V |
| output_load_mismatch | 1.14 to 1.26 V | 1.1926 to 1.2026 V |
| budget_divider, FB against a third of VOUT | within 0.75%, 3 sigma | -0.40 to +0.51% |
| budget_offset, VREF against FB, referred to the output | within 2.0%, 3 sigma | -0.50 to +0.83% |
| budget_load_regulation, output change from 0 to 1 uA | at most 0.83%, 3 sigma | -0.11 to +0.28% |
| budget_ripple, half the ripple at 1 uA | at most 0.42%, 3 sigma | 0.16 to 0.35% |

The finite-gain share, budget_loop_gain, comes from the behavioural model (section "Behavioural model").

## Blocks

The block rows of the project, from the same run. The pump and loss benches simulate the extracted pump core with the schematic PNP, which signoff labels "on the schematic". The capacity bench runs the whole circuit. The clkgen, ota and trim benches simulate the schematics of their blocks. The devices bench simulates the kit's devices alone. Each block's note gives the bench's conditions and its other figures.

| Row | Condition | Limit | tt | slow_cold | fast_hot | Bench, view |
|---|---|---|---|---|---|---|
| pump_open | VIN 0.45 V, 1.2 uA, sink off | at least 1.30 V | 1.421 V | 1.472 V | 1.313 V | pump, extracted |
| pump_capacity | VIN 0.5 V, into 1.2 V, sink off | at most 2.1 uA | 1.881 uA | 2.094 uA | 1.661 uA | pump, extracted |
| circuit_capacity | whole circuit into 1.2 V, sink off, regulator running, VIN 0.45, 0.5 V | at least 1.13 uA | 1.312, 1.666 uA | 1.429, 1.882 uA | 1.119 uA (not met), 1.431 uA | capacity, extracted pump |
| pump_backward | VIN 0.45 V, phases stopped, VOUT 1.2 V | at most 0.05 uA | 0.0002 uA | 0.00004 uA | 0.0070 uA | pump, extracted |
| pump_rest_level | VAUX above VOUT at the open point, VIN 0.45 V | at least 0.1 V | 0.194 V | 0.181 V | 0.195 V | pump, extracted |
| pump_nmos_off | largest VGS of an off recharge NMOS, VIN 0.45 V | at most 0.05 V | 0.023 V | 0.041 V | 0.009 V | pump, extracted |
| pump_pmos_off | smallest reverse bias of an off transfer PMOS, VIN 0.45 V | at least 0.1 V | 0.157 V | 0.142 V | 0.163 V | pump, extracted |
| well_multiplication | 0.5 uA of sink current, corner's VIN | at least 1.5 | 2.77 | 2.79 | 2.69 | pump, extracted |
| well_multiplication_high | 1.5 uA of sink current, corner's VIN | at least 1.5 | 2.88 | 2.74 | 2.87 | pump, extracted |
| loss_line | VIN 0.5 V, output held at 1.2 V, sink off | at most 0.85 uW | 0.828 uW | | | loss, extracted |
| sink_strength | gate 0.8 V, drain 0.7 V | at least 2.7 uA | 29.8 uA | 26.4 uA | 32.7 uA | devices, kit devices |
| clkgen_boost_swing | smallest B or BN swing over VIN | at least 1.8 | 1.890 | 1.872 | 1.812 | clkgen, schematic |
| clkgen_boost_margin | smallest gap between a B edge and its phase's edges | at least 5 ns | 29.54 ns | 27.20 ns | 16.00 ns | clkgen, schematic |
| clkgen_dead_time | smaller gap between the phases | at least 5 ns | 17.06 ns | 43.10 ns | 10.13 ns | clkgen, schematic |
| clkgen_device_voltage | largest voltage across a device | at most 1.98 V | 1.291 V | 1.165 V | 1.420 V | clkgen, schematic |
| clkgen_power | VIN 0.5 V, charge into the flying capacitors excluded | at most 0.5 uW | 0.726 uW, pending | | | clkgen, schematic |
| ota_gain | OUT at the sink's gate for 1 uA | at least 50 dB | 53.6 dB | 54.1 dB | 52.0 dB | ota, schematic |
| ota_supply | released, tail and bias, from VOUT | at most 100 nA | 44.9 nA | 44.1 nA | 44.9 nA | ota, schematic |
| ota_tail_headroom | VOUT 1.14 V | at least 0.1 V | 0.238 V | 0.132 V | 0.369 V | ota, schematic |
| trim_code4 | ratio at code 4 against one third | within 0.1% | 0.016% | 0.015% | 0.016% | trim, schematic |
| trim_step_min | smallest step between neighbouring codes | at least 0.8% | 0.945% | 0.945% | 0.944% | trim, schematic |
| trim_step_max | largest step between neighbouring codes | at most 1.2% | 1.067% | 1.067% | 1.066% | trim, schematic |

The capacity bench prints the pump's share beside the load's: the pump gives 1.456, 1.560 and 1.282 uA into 1.2 V at VIN 0.45 V in the circuit, against 1.517, 1.672 and 1.341 uA on the pump bench, and the regulator takes 0.145, 0.131 and 0.162 uA (tt, slow_cold, fast_hot).

The drawn pump core's own configuration, `signoff run signoff/wk_pump.toml` in the same `.ci/run`, runs the pump bench on the extracted core, which the bench completes with the schematic PNP beside it, outside LVS, at VIN 0.45 V:

| Row | Condition | Limit | tt | slow_cold_cap_low | fast_hot_cap_low |
|---|---|---|---|---|---|
| pump_headroom | VIN 0.45 V, 1.2 uA, sink off | at least 1.26 V | 1.421 V | 1.305 V | 1.313 V |

That configuration ends SIGNOFF PASS. In the same run the drawn core has no DRC violation, matches LVS in 66 devices and 13 ports, and covers 23747 um2.

## Behavioural model

A real-number SystemVerilog model of the pump's slow- and fast-switching limits, the sink with its PNP and the loop stands in model/wattkin.sv, and [its note](model.md) gives its equations, ports and parameters. The model bench takes the parameters from the block benches at each corner, runs the model, and runs the whole circuit at VIN 0.5 V and 1 uA for comparison. The figures below come from the model bench of the same `.ci/run` (extracted pump with schematic blocks). The model's own figures are from the model, and the comparisons set it against the same corner's transistors.

| Row | Compares | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| model_agreement | model output against the whole circuit, VIN 0.5 V, 1 uA | at most 15 mV | 1.65 mV | 1.24 mV | 0.85 mV |
| budget_loop_gain | finite loop gain error from the closed-loop gain expression, worst over VIN 0.45 to 0.6 V and 0 to 1 uA | at most 1.0% | 0.137% | 0.096% | 0.310% |
| model_open_agreement | open-loop model against the pump bench, VIN 0.45 V, 1.2 uA | at most 50 mV (project) | 0.34 mV | 32.8 mV | 1.79 mV |
| model_efficiency_agreement | model efficiency less the whole circuit's, VIN 0.5 V, 1 uA | -3 to +3 points (project) | -0.79 | -0.60 | -0.76 |
| pump_output_resistance | R_OUT from the pump bench | 0.619 to 0.792 MOhm (project) | 0.691 | 0.621 | 0.783 |

The model's efficiency map over VIN and load at each corner (the `make efficiency-map` run of commit 4b1090c, model):

![Efficiency map](efficiency_map.png)

Its highest points lie at the edge of the pump's capacity, where the sink is almost off: 37.9% at VIN 0.46 V and 1.4 uA at tt, 39.5% at 0.46 V and 1.6 uA at slow_cold and 29.7% at 0.54 V and 1.7 uA at fast_hot (model). The peak bench simulates the best tt point at which the sink and PNP still draw at least 0.2 uA from the stage-4 flying nodes, because closer to the edge the loop recovers too slowly to settle in the bench.

## Goals beyond the specification

| Row | Condition | Goal | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|
| stretch_low_vin | power-up, VIN 0.40 V, 0.5 uA | 1.14 to 1.26 V | 1.1989 V | 0.00001 V, does not start | 0.0002 V, does not start | function |
| stretch_peak_efficiency | the map's best tt point with the loop in hand: VIN 0.49 V, 1.4 uA | at least 40% | 33.5% | | | peak |

Both goals are missed, and both stand on signoff/pending. The peak point is the one that `make efficiency-map` wrote into benches/peak_points.sp.

## Plots

The plots are drawn by doc/plots.py from the run folder of the `signoff run signoff/wattkin.toml` of the `.ci/run` of commit 76b9864 (extracted pump with schematic blocks), the run of the tables above. The first two take the load bench's settled figures at no load and at 1 uA. The VOUT axis spans a few mV, well inside the 1.14 to 1.26 V window.

![Output against load](output_load.png)

![Output against VIN](output_vin.png)

The power-up is the function bench at each corner. VIN ramps from 0 to the corner's VIN in 10 us, with 1 uA and 100 pF on VOUT. GATE starts on the hold's replica, steps at the release and then settles at the sink's working level.

![Power-up](powerup.png)

The load step is the load bench, 0 to 1 uA into 100 pF once the output has settled, as clock-period means of VOUT. At fast_hot, VIN 0.45 V, where the pump has least to spare, the output falls to 1.149 V, is back within 2% after 64 us, swings once past its final value and settles at 1.1987 V by the end of the run.

![Load step](loadstep.png)

The drawn pump core (layout/wk_pump.py, drawn by layout/plot.py from build/gds/wk_pump.gds):

![Drawn pump core](wk_pump_layout.png)

## Not met

Every locked row is met at tt, slow_cold and fast_hot, and the mismatch run meets its rows and budgets. The items below stand on signoff/pending with the figure given here.

| Item | Figure |
|---|---|
| circuit_capacity | 1.119 uA at fast_hot, VIN 0.45 V against 1.13 uA: the pump gives 1.282 uA in the circuit against 1.341 uA on the pump bench, two thirds of the loss being its own phase charge and the clock generator's current through the cell's 1 kOhm. Three attempts are recorded and listed as the row's out_of_reach. The four loaded rows there are met with the shunt that is left. |
| clkgen_power | 0.726 uW at tt against 0.5 uW, since the bench's boost stand-in carries the drawn pump's gate capacitors. The loss line, which holds the same boost charge, is 0.828 uW against 0.85 uW. |
| crossings | pump_capacity is 2.104 uA against 2.1 uA at ff, cap high, 70 C, VIN 0.5 V, and clkgen_boost_swing 1.797 against 1.8 at ff, 70 C, VIN 0.45 V. Every other block row, the load bench at ff, cap high, 70 C and the six function crossings are met. These come from the sixth `make crossings` run, outside CI, on the cells of commit 76b9864 (document "Crossings"). |
| startup_margin_hot | On a 3 ms ramp of the cell to VIN 0.45 V at ff, 70 C, the pump starts only as the cell reaches 0.45 V, and the output is still moving at the end of the run (document "Crossings", section "Start-up cases"). |
| clkgen_bench_load | The clock generator bench does not reproduce the pump's load on the rail during start-up. The function, startup and ramp benches cover it. |
| stretch_low_vin, stretch_peak_efficiency | See section "Goals beyond the specification". |
