# Wattkin

Wattkin is a regulated charge pump for SKY130 that lifts a single photovoltaic cell (VIN 0.45 to 0.6 V) to a 1.2 V rail for the power-management unit of a duty-cycled sensor node, at up to 1 uA of load, from 0 to 70 C. A four-stage cross-coupled pump runs at full strength from a free-running 1 MHz clock, and the regulation is parallel: an OTA compares a third of VOUT with a 0.4 V reference and drives a sink NMOS that draws current out of the n-well of the last stage's PMOS devices. The p+ sources on the stage-4 flying nodes, that n-well and the substrate form a vertical PNP, so the charge taken from the flying nodes is a multiple of the sink current. The clock is never gated.

Every pump switch takes its gate from a boost node. The clock generator doubles its own supply (the rail, about 1.8 VIN) and drives four boosted lines, B1 and B2 high inside their phase and B1N and B2N their complements, so each recharge NMOS and each transfer PMOS sees close to 2 VIN of gate drive even at ss, 0 C.

The [datasheet](doc/datasheet.md) gives the pins, operating conditions, every row with its figure at each corner and the main curves. The [behavioural model](doc/model.md) and its efficiency map, and the design notes of the five blocks under doc/blocks/, stand beside it.

## Block diagram

```
 CLK (1 MHz, VIN swing)
   |
 wk_clkgen --P1,P2-----------> wk_pump: 4 stages, 2.9 pF a branch ------+--> VOUT --> load, 20..100 pF
   |  VIN   --B1,B2,B1N,B2N-->   boost nodes on every switch            |
   |  rail 1.8 VIN               stage 4 flying nodes X4A, X4B          +--> wk_divider (T2 T1 T0) --FB--> wk_ota (+)
   |                             stage 4 n-well NW4 <-- sink NMOS (GATE)|                                  |
   |                             wk_pnp: E=X4A,X4B  B=NW4  C=VSS        |                                  |
 VIN pin ---------------------------------------------------------------|--> start-up hold in wk_ota       |
                  GATE <--- start-up hold, Miller capacitor to VOUT <-------------------- OUT ---- wk_ota (-) <-- VREF 0.4 V
```

## Cells and ports

| Cell | Ports | Contents |
|---|---|---|
| wattkin | VIN VSS CLK VREF IBIAS T2 T1 T0 VOUT | top level with wire-load estimates for the lines outside the drawn pump (ip/wattkin.spice) |
| wk_clkgen | CLK P1 P2 B1 B2 B1N B2N VIN VSS | start-up doubler on CLK, main doubler on the phases (transfers gated by the B windows and by the phase kicks), non-overlap sequencer with B windows that each wait for their phase's turn, phase drivers with kicked gates, B and BN drivers with charge sharing |
| wk_pump | VIN P1 P2 B1 B2 B1N B2N GATE VOUT X4A X4B NW4 VSS | four stages with 2.91 pF MIM flying capacitors, boosted 2/0.5 um NMOS and 4/0.35 um PMOS switches, boost keepers, a stage-4 replica for the PMOS rest level (VAUX), decoupling, and the 4/2 um LVT sink; drawn (layout/wk_pump.py) |
| wk_pnp | X4A X4B NW4 VSS | pnp_05v5 units matching the stage-4 PMOS source area; never drawn, outside LVS, simulated beside the extracted pump |
| wk_ota | VOUT VSS INP INN OUT IBIAS VIN | PMOS-input five-transistor OTA (three 18/20 um LVT devices in series a side, six 0.75/10 um mirror devices), bias split that draws nine tenths of the IBIAS current from VIN, 2.2 pF Miller capacitor, start-up hold with a release latch, fed from VIN |
| wk_divider | VOUT FB VSS T2 T1 T0 | 12 MOhm res_xhigh_po divider, ratio 1/3 at code 4 |

| Pin | Use |
|---|---|
| VIN | photovoltaic cell, 0.45 to 0.6 V |
| CLK | 1 MHz clock at VIN swing |
| VREF | 0.4 V reference |
| IBIAS | 50 nA sunk out of the pin, about 45 nA of it drawn from VIN |
| T2 T1 T0 | static trim straps to VOUT or VSS; code 4 (T2 high) is the untrimmed setting |
| VOUT | 1.2 V output |

The trim changes VOUT by about +1.0% a code, rising with the code: code 0 gives -3.8% and code 7 +3.2% against code 4 (trim bench, schematic, tt, slow_cold and fast_hot).

## Results

The figures below come from the `signoff run signoff/wattkin.toml` and `signoff run signoff/wk_pump.toml` of `make test`, run by `.ci/run` on a clean clone of commit 76b9864 (3625 s on 8 cores, with one 3 ms ramp run beside it for its first 30 minutes; 2476 s of spec runs and 1100 s of faults). Whole-circuit runs use the extracted pump core (layout/wk_pump.py, extracted by signoff) with the schematic PNP beside it, and the schematics of the clock generator, OTA and divider; signoff labels such runs "on the schematic" because a schematic block is present. Block rows name their view. The load, reference-step, capacity and peak benches start from a written settled state and check that it has settled; the function, ramp and startup benches start from zero. The model rows come from the model bench of the same run; the model itself and its rows are described in doc/model.md. The peak efficiency is the peak bench of the same run on the point of the model's map in benches/peak_points.sp.

Whole circuit (limits from the specification; a row with VIN levels lists 0.45, 0.5 and 0.6 V in that order):

| Row | Condition | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| function, function_tt | power-up, 1 uA, 100 pF, corner VIN | 1.14 to 1.26 V | 1.1991 V | 1.1993 V | 1.1993 V |
| output_noload | VIN 0.45, 0.5, 0.6 V | 1.14 to 1.26 V | 1.1980, 1.1981, 1.1981 V | 1.1987, 1.1990, 1.1989 V | 1.2002, 1.2003, 1.2005 V |
| output_load | VIN 0.45, 0.5, 0.6 V, 1 uA | 1.14 to 1.26 V | 1.1981, 1.1977, 1.1978 V | 1.1976, 1.1977, 1.1979 V | 1.1987, 1.1987, 1.1983 V |
| efficiency | VIN 0.5 V, 1 uA | at least 18% | 22.5% | 20.5% | 22.3% |
| load_regulation | 0 to 1 uA | at most 30 mV/uA | 0.11, 0.43, 0.28 | 1.10, 1.30, 1.00 | 1.49, 1.69, 2.16 |
| ripple | VIN 0.6 V, 1 uA, 100 pF | at most 20 mV p-p | 8.2 mV | 8.6 mV | 7.7 mV |
| noload_power | VIN 0.5 V | at most 15 uW | 5.37 uW | | |
| loadstep_settle | 0 to 1 uA | at most 100 us | 32, 16, 0 us | 21, 0, 0 us | 64, 29, 0 us |
| loadstep_overshoots | 0 to 1 uA | at most 2 | 0, 0, 0 | 0, 0, 0 | 1, 0, 0 |
| startup_settle | VIN step to 0.45 V, 20 pF | at most 150 us | 91 us | 109 us | 92 us |
| startup_overshoot | same | at most 10% | 0.008% | 1.23% | 0.010% |
| device_voltage | same | at most 1.98 V | 1.515 V | 1.502 V | 1.469 V |
| device_voltage_high | VIN step to 0.6 V | at most 1.98 V | | | 1.632 V |
| stability | 1% reference step, 20 and 100 pF, 0 and 1 uA | at most 20% | 0.59 to 1.05% | 0.83 to 1.28% | 0.98 to 1.05% |
| model_agreement (model bench) | VIN 0.5 V, 1 uA | at most 15 mV | 1.66 mV | 1.24 mV | 0.87 mV |
| budget_loop_gain (model) | VIN 0.45 to 0.6 V, 0 to 1 uA | at most 1.0% | 0.137% | 0.096% | 0.310% |
| stretch_low_vin | VIN 0.40 V, 0.5 uA | 1.14 to 1.26 V (stretch) | 1.1990 V | 0.00001 V | 0.0002 V |
| stretch_peak_efficiency | the map's best tt point | 40% (stretch) | 33.5% at VIN 0.49 V, 1.4 uA | | |

Start-up on ramps of the cell, rows of the project (1 uA, 100 pF):

| Row | Condition | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ramp_output | cell 0 to VIN in 300 us | 1.14 to 1.26 V | 1.1991 V | 1.1993 V | 1.1993 V |
| ramp_settle | within 2% after the end of the 300 us ramp | at most 250 us | 75 us | 167 us | 52 us |
| ramp_fast_settle | within 2% after the end of the function bench's 10 us ramp | at most 250 us | 127 us | 189 us | 103 us |

Mismatch run at tt, ten fixed-seed samples at each of VIN 0.45 and 0.6 V (lowest and highest sample; for the budgets the lowest mean less 3 sigma and the highest mean plus 3 sigma):

| Row | Limit | Figure |
|---|---|---|
| output_noload_mismatch | 1.14 to 1.26 V | 1.1945 to 1.2024 V |
| output_load_mismatch | 1.14 to 1.26 V | 1.1926 to 1.2026 V |
| budget_divider | within 0.75%, 3 sigma | -0.40 to +0.51% |
| budget_offset | within 2.0%, 3 sigma | -0.50 to +0.83% |
| budget_load_regulation | at most 0.83%, 3 sigma | -0.11 to +0.28% |
| budget_ripple | at most 0.42%, 3 sigma | 0.16 to 0.35% |

Blocks (the pump extracted, the others schematic; circuit_capacity is the whole circuit's capacity bench):

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| pump_open (VIN 0.45 V, 1.2 uA, sink off) | at least 1.30 V | 1.421 V | 1.472 V | 1.313 V |
| pump_capacity (VIN 0.5 V, 1.2 V) | at most 2.1 uA | 1.881 uA | 2.094 uA | 1.661 uA |
| circuit_capacity (VIN 0.45, 0.5 V, sink off, regulator running) | at least 1.13 uA | 1.312, 1.666 uA | 1.429, 1.882 uA | 1.119 uA, not met; 1.431 uA |
| pump_backward | at most 0.05 uA | 0.0002 uA | 0.00004 uA | 0.007 uA |
| pump_rest_level | at least 0.1 V | 0.194 V | 0.181 V | 0.195 V |
| pump_nmos_off | at most 0.05 V | 0.023 V | 0.041 V | 0.009 V |
| pump_pmos_off | at least 0.1 V | 0.157 V | 0.142 V | 0.163 V |
| well_multiplication (0.5 uA) | at least 1.5 | 2.77 | 2.79 | 2.69 |
| well_multiplication_high (1.5 uA) | at least 1.5 | 2.88 | 2.74 | 2.87 |
| loss_line (VIN 0.5 V) | at most 0.85 uW | 0.828 uW | | |
| clkgen_boost_swing | at least 1.8 VIN | 1.890 | 1.872 | 1.812 |
| clkgen_boost_margin | at least 5 ns | 29.54 ns | 27.20 ns | 16.00 ns |
| clkgen_dead_time | at least 5 ns | 17.06 ns | 43.10 ns | 10.13 ns |
| clkgen_device_voltage | at most 1.98 V | 1.291 V | 1.165 V | 1.420 V |
| clkgen_power (VIN 0.5 V) | at most 0.5 uW | 0.726 uW, not met | | |
| ota_gain | at least 50 dB | 53.6 dB | 54.1 dB | 52.0 dB |
| ota_supply | at most 100 nA | 44.9 nA | 44.1 nA | 44.9 nA |
| ota_tail_headroom (VOUT 1.14 V) | at least 0.1 V | 0.238 V | 0.132 V | 0.369 V |
| sink_strength (gate 0.8 V) | at least 2.7 uA | 29.8 uA | 26.4 uA | 32.7 uA |
| trim_code4 | within 0.1% | 0.016% | 0.015% | 0.016% |
| trim steps | 0.8 to 1.2% | 0.94 to 1.07% | 0.95 to 1.07% | 0.94 to 1.07% |

In the `signoff run signoff/wk_pump.toml` of the same `.ci/run`, which ends SIGNOFF PASS, the drawn pump core has no DRC violation, matches LVS in 66 devices and 13 ports, carries 932.9 fF of extracted wiring and covers 23747 um2, and its planted fault sink_drain_off_nw4 is caught by LVS. Its row pump_headroom gives 1.421, 1.305 and 1.313 V against 1.26 V at tt, slow_cold_cap_low and fast_hot_cap_low on the extracted netlist, with the schematic PNP included by the pump bench beside it, outside LVS. doc/wk_pump_layout.png shows the core.

The crossings of process, passives, supply and temperature are in doc/crossings.md. The sixth `make crossings` run, on the cells of commit 76b9864, includes the load bench (extracted pump with the schematic blocks) at ff, high passives, 70 C, VIN 0.5 V, where the strongest pump meets the largest leakage: the efficiency there is 18.62%, and every other row of that bench is met. The 3 ms cell ramp at ff, 70 C, VIN 0.45 V was run on the same cells, and the one at slow_cold on the cells of commit 4526a2a.

## Status

Every locked row of the specification is met at tt, slow_cold and fast_hot, including the four loaded rows at fast_hot, VIN 0.45 V, and the mismatch run meets its rows and budgets. Open, each with its figure in `signoff/pending`:

- circuit_capacity at fast_hot, VIN 0.45 V: the whole circuit leaves 1.119 uA for a load against the 1.13 uA that the 1 uA load and the loop's 0.13 uA of shunt need, since the pump's own phase charge and the clock generator's current pass through the cell's 1 kOhm (note "Pump capacity in the whole circuit"). Three attempts are recorded (doc/notes/attempts/) and listed as the row's out_of_reach; the loaded rows there are met with the shunt that is left.
- clkgen_power is 0.726 uW against the project's 0.5 uW since the clock generator bench carries the drawn pump's boost capacitors; the loss line, which holds the same charge, is met at 0.828 uW.
- At the crossings, pump_capacity misses by 0.2% (ff, cap high, 70 C) and clkgen_boost_swing by 0.2% (ff, 70 C, VIN 0.45 V).
- On a 3 ms ramp of the cell at ff, 70 C, to VIN 0.45 V, the pump starts only as the cell reaches 0.45 V and is still moving at the end of the run (startup_margin_hot, `make startup-cases`). The same ramp at slow_cold locked with the turn latches' clear at 0.42 um and settles 78 us after the ramp's end with it at 3 um (note "The turn latch's clear at the lowest rail").
- The clock generator bench does not reproduce the pump's load on the rail during start-up (clkgen_bench_load); the function, startup and ramp benches cover it.
- The goals beyond the specification, VIN 0.40 V and 40% peak efficiency, are missed.
- CI time: the `.ci/run` of commit 2aabed0 took 3599 s on 8 cores against the 30 minute aim, 2322 s of it in the wattkin spec runs and 1214 s in its faults, and its simulation runs add up to about 325 core-minutes against the 200 that would keep a 2-core machine within its 120 minutes (ci_time); that of commit 76b9864 took 3625 s with one other simulation beside it for half an hour. Probes of the solver's tolerances and the time step found no saving that keeps the turn latches and the clamps in hand (note "Time step and tolerances of the whole-circuit benches"). The load bench takes 125 of them, the reference step 63 and the ramp fault's three 300 us ramps 33; trtol 3, which the turn latches need, costs about 30% with KLU.

Six faults are planted, each a patch that signoff applies to a copy, and each was caught in the same run: the stage-4 n-well tied to VOUT as in an ordinary stage, in schematic and layout (well_multiplication_high fails, 1.00 at tt); the T1 and T0 trim segments exchanged (trim_step_min fails, -1.04%); the phase 1 hold poly drawn at a tenth of its length in the clock generator (clkgen_boost_margin fails, -4.80 ns at fast_hot); both B windows opened without their turn in the clock generator (ramp_output fails at slow_cold, where the output stays at 0.06 mV); one flying capacitor drawn at half its area in the pump's layout (pump_output_resistance, a model row, fails at fast_hot, 0.871 MOhm); and, in the wk_pump configuration, the sink's drain left off NW4 in the layout (LVS fails).

## Use

Two commands on a fresh machine:

    make sim     # the function bench at the typical corner, prints VOUT
    make test    # the measurement tests, the layout, then signoff run on every configuration, then the pending list

The project needs `signoff`, the machine's sign-off command, with ngspice, Icarus Verilog (iverilog and vvp, for the model), the sky130A kit under `$PDK_ROOT`, and a Python with the klayout module in `$PYTHON_EXE` for the layout script. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. `make gds` writes build/gds/wk_pump.gds, `make layout-png` redraws doc/wk_pump_layout.png, `make crossings` runs the crossings outside CI, `make poly-tc` the crossing with the poly's temperature coefficient, and `make startup-cases` the 3 ms cell ramp and the shadow to 0.25 V at each corner (doc/crossings.md). `make model-test` runs the model's self-checking bench, `make efficiency-map` runs the model bench at each corner and redraws doc/efficiency_map.png and benches/peak_points.sp (it needs matplotlib, which it installs where it is missing), and `python3 doc/plots.py build/signoff/wattkin` redraws the datasheet's plots from the run folder of a `signoff run signoff/wattkin.toml`, and needs matplotlib, which CI does not install.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level |
| layout/ | the klayout.db script of the drawn pump core and the script of its picture |
| benches/ | ngspice decks, the shared harness (cell source impedance, clock, reference, bias sink, load) and the settled operating point |
| wkmeas/ | per-period averaging, settling, overshoot counting, ripple, efficiency and device stress, run after each whole-circuit deck |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configurations and runners of the crossings, the poly's temperature coefficient and the start-up cases, outside CI |
| tests/ | tests of wkmeas, their cases, and the planted faults |
| model/ | the behavioural model, its Icarus testbench, the evaluation top that the model bench drives and the efficiency map script |
| doc/ | the datasheet, the model, the efficiency map, the block notes, the script of the datasheet's plots, the design review table, the crossings, the layout picture and the notes on design failures |
