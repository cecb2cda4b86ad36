# Wattkin

Wattkin is a regulated charge pump for SKY130 that lifts a single photovoltaic cell (VIN 0.45 to 0.6 V) to a 1.2 V rail for the power-management unit of a duty-cycled sensor node, at up to 1 uA of load, from 0 to 70 C. A four-stage cross-coupled pump runs at full strength from a free-running 1 MHz clock, and the regulation is parallel: an OTA compares a third of VOUT with a 0.4 V reference and drives a sink NMOS that draws current out of the n-well of the last stage's PMOS devices. The p+ sources on the stage-4 flying nodes, that n-well and the substrate form a vertical PNP, so the charge taken from the flying nodes is a multiple of the sink current. The clock is never gated.

This is the first cut. Every block is transistors, the whole circuit regulates at the typical corner, and the other corners are open (see Status).

## Block diagram

```
 CLK (1 MHz, VIN swing)
   |
 wk_clkgen --P1,P2--> wk_pump: 4 stages ----------------------------+--> VOUT --> load, 20..100 pF
   |  VIN               stage 4 flying nodes X4A, X4B                |
   |                    stage 4 n-well NW4 <-- sink NMOS (GATE)      +--> wk_divider (T2 T1 T0) --FB--> wk_ota (+)
   |                    wk_pnp: E=X4A,X4B  B=NW4  C=VSS              |                                  |
 VIN pin ------------------------------------------------------------|--> start-up hold in wk_ota       |
                  GATE <--- start-up hold, Miller capacitor to VOUT <------------------- OUT ---- wk_ota (-) <-- VREF 0.4 V
```

## Cells and ports

| Cell | Ports | Contents |
|---|---|---|
| wattkin | VIN VSS CLK VREF IBIAS T2 T1 T0 VOUT | top level with wire-load estimates (ip/wattkin.spice) |
| wk_clkgen | CLK P1 P2 VIN VSS | cross-coupled NOR non-overlap generator and tapered drivers, supplied from VIN |
| wk_pump | VIN P1 P2 GATE VOUT X4A X4B NW4 VSS | four stages with 3.5 pF MIM flying capacitors, recharge gates from the next stage, a stage-4 gate booster, and the sink NMOS |
| wk_pnp | X4A X4B NW4 VSS | pnp_05v5 units matching the stage-4 PMOS source area; never drawn, outside LVS |
| wk_ota | VOUT VSS INP INN OUT IBIAS VIN | PMOS-input five-transistor OTA, 3 pF Miller capacitor, start-up hold fed from VIN |
| wk_divider | VOUT FB VSS T2 T1 T0 | 12 MOhm res_xhigh_po divider, ratio 1/3 at code 4 |

| Pin | Use |
|---|---|
| VIN | photovoltaic cell, 0.45 to 0.6 V |
| CLK | 1 MHz clock at VIN swing |
| VREF | 0.4 V reference |
| IBIAS | 50 nA sunk out of the pin |
| T2 T1 T0 | static trim straps to VOUT or VSS; code 4 (T2 high) is the untrimmed setting |
| VOUT | 1.2 V output |

The trim changes VOUT by about +1.0% a code, rising with the code: code 0 gives -3.8% and code 7 +3.2% against code 4 (trim bench, schematic, all three corners).

## Results

Figures come from the schematic, in the run of `signoff run signoff/wattkin.toml` named below. No layout exists yet, so no figure comes from an extracted netlist, and the behavioural model is not built.

All figures below are from the `signoff run signoff/wattkin.toml` that `.ci/run` made of this first cut, on the schematic, at the typical corner (tt, 27 C) unless the row says otherwise. The load bench starts from a written operating point and checks that it has settled; the function and startup benches start from zero.

| Row | Condition | Limit | Figure | Met |
|---|---|---|---|---|
| function_tt | power-up, VIN 0.5 V, 1 uA, 100 pF | 1.14 to 1.26 V | 1.200 V | yes |
| function | fast_hot, VIN 0.6 V | 1.14 to 1.26 V | 1.203 V | yes |
| function | slow_cold, VIN 0.45 V | 1.14 to 1.26 V | 0.004 V | no |
| output_noload, output_load | VIN 0.5 and 0.6 V | 1.14 to 1.26 V | 1.200 to 1.202 V | yes |
| output_load | VIN 0.45 V | 1.14 to 1.26 V | not settled after 200 us | no |
| efficiency | VIN 0.5 V, 1 uA | at least 18% | 24.0% | yes |
| load_regulation | VIN 0.5 and 0.6 V | at most 30 mV/uA | 1.2 and 1.6 mV/uA | yes |
| ripple | VIN 0.6 V, 1 uA, 100 pF | at most 20 mV p-p | 13.5 mV | yes |
| noload_power | VIN 0.5 V | at most 15 uW | 5.04 uW | yes |
| loadstep_settle | VIN 0.5 and 0.6 V | at most 100 us | 32 and 14 us | yes |
| loadstep_overshoots | VIN 0.5 and 0.6 V | at most 2 | 0 | yes |
| startup_settle | VIN step to 0.45 V, 20 pF | at most 150 us | 134 us | yes |
| startup_overshoot | same | at most 10% | 0% | yes |
| device_voltage | same | at most 1.98 V | 1.25 V | yes |
| stability | 1% reference step, 20 and 100 pF, 0 and 1 uA | at most 20% | 0.28% at most | yes |
| output_load_mismatch | ten samples, VIN 0.6 V | 1.14 to 1.26 V | 1.195 to 1.205 V | yes |
| output_noload_mismatch | ten samples each at VIN 0.45 and 0.6 V | 1.14 to 1.26 V | 1.196 to 1.206 V | yes |
| budget_divider | same samples | plus or minus 0.75%, 3 sigma | 0.59% | yes |
| budget_offset | ten samples, VIN 0.6 V | plus or minus 2.0%, 3 sigma | samples from -0.16 to +0.11%; the VIN 0.45 V samples are not settled under load | no |
| model_agreement, budget_loop_gain | | 15 mV, 1.0% | no model yet | no |
| stretch_peak_efficiency | VIN 0.5 V, 1.5 uA | 40% (stretch) | 34.2% | no |

Block benches, same run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| clkgen_dead_time | at least 5 ns | 23.1 ns | phases do not cross VIN/2 | 6.2 ns |
| clkgen_power (VIN 0.5 V) | at most 0.5 uW | 0.37 uW | | |
| pump_open (VIN 0.45 V, 1.2 uA, sink off) | at least 1.30 V | 1.305 V | no output | 1.202 V |
| pump_capacity (VIN 0.5 V, 1.2 V) | at most 2.1 uA | 1.67 uA | 1.02 uA | 1.61 uA |
| well_multiplication (0.5 uA) | at least 1.5 | 1.62 | 1.49 | 2.28 |
| well_multiplication_high (1.5 uA) | at least 1.5 | 1.71 | 1.71 | 2.07 |
| ota_gain | at least 50 dB | 50.6 dB | 52.0 dB | 43.2 dB |
| ota_tail_headroom (VOUT 1.14 V) | at least 0.1 V | 0.23 V | 0.12 V | 0.35 V |
| sink_strength (gate 0.8 V) | at least 2.7 uA | 6.8 uA | 5.3 uA | 8.6 uA |
| trim steps | 0.8 to 1.2% | 0.94 to 1.07% | 0.94 to 1.07% | 0.94 to 1.07% |

## Status

The whole circuit regulates at the typical corner and at fast_hot. The slow corner does not start: at ss, 0 C and VIN 0.45 V the clock generator's nfet drivers cannot swing the 14 pF of flying capacitance on each phase, and the pump's recharge switches are short of gate drive there too. At VIN 0.45 V the pump's capacity at 1.2 V (1.30 uA at tt) hardly exceeds the 1.2 uA that load and regulator draw, so the loaded rows at 0.45 V are still recovering at the end of their run. The OTA misses 50 dB at fast_hot. The model, the drawn pump core, the crossings and three of the planted faults are not built. Each open item is a line of `signoff/pending` with its figure, and `make test` prints that list; the notes in doc/notes give the cause of each design failure met so far.

Two faults are planted and caught by `signoff run`: the stage-4 n-well tied to VOUT as in an ordinary stage (the sink then takes its current straight from the output, and well_multiplication_high fails), and the T1 and T0 trim segments exchanged (trim_step_min fails).

## Use

Two commands on a fresh machine:

    make sim     # the function bench at the typical corner, prints VOUT
    make test    # the measurement tests, then signoff run on every configuration, then the pending list

The project needs `signoff`, the machine's sign-off command, with ngspice and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks, the shared harness (cell source impedance, clock, reference, bias sink, load) and the settled operating point |
| wkmeas/ | per-period averaging, settling, overshoot counting, ripple, efficiency and device stress, run after each whole-circuit deck |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of wkmeas, their cases, and the planted faults |
| doc/ | the design review table and the notes on design failures |
