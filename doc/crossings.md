# Crossings

The CI corners pair the transistor corner with the usual sense of the passives and a fixed VIN. The crossings below break those pairings. They are run with `make crossings` (crossings/run.sh on crossings/crossings.toml), outside CI; each run's folder and log is under build/crossings. The pump is the extracted layout with the schematic PNP beside it, and every other block is its schematic, as in signoff/wattkin.toml.

| Crossing | Process | Passives | Temperature | VIN |
|---|---|---|---|---|
| ss_caplow_cold | ss | res and cap low | 0 C | 0.45 V |
| ff_caphigh_hot | ff | res and cap high | 70 C | 0.5 V |
| ff_hot_low_vin | ff | res and cap low | 70 C | 0.45 V |
| ss_cold_high_vin | ss | res and cap high | 0 C | 0.6 V |

## Block benches

| Row | Limit | ss_caplow_cold | ff_caphigh_hot | ff_hot_low_vin | ss_cold_high_vin |
|---|---|---|---|---|---|
| pump_open (VIN 0.45 V, 1.2 uA) | at least 1.30 V | 1.305 V | 1.507 V | 1.313 V | 1.472 V |
| pump_capacity (VIN 0.5 V, 1.2 V) | at most 2.1 uA | 1.659 uA | **2.104 uA** | 1.661 uA | 2.094 uA |
| pump_backward | at most 0.05 uA | 0.00004 uA | 0.0059 uA | 0.0070 uA | 0.00004 uA |
| pump_rest_level | at least 0.1 V | 0.227 V | 0.157 V | 0.195 V | 0.181 V |
| pump_nmos_off | at most 0.05 V | 0.045 V | 0.008 V | 0.009 V | 0.041 V |
| pump_pmos_off | at least 0.1 V | 0.187 V | 0.132 V | 0.163 V | 0.142 V |
| well_multiplication (0.5 uA) | at least 1.5 | 3.22 | 2.27 | 2.63 | 2.92 |
| well_multiplication_high (1.5 uA) | at least 1.5 | 2.96 | 2.46 | 2.79 | 2.97 |
| clkgen_boost_swing | at least 1.8 VIN | 1.846 | 1.830 | **1.797** | 1.904 |
| clkgen_boost_margin | at least 5 ns | 22.3 ns | 26.5 ns | 22.8 ns | 7.6 ns |
| clkgen_dead_time | at least 5 ns | 41.14 ns | 16.65 ns | 15.75 ns | 17.32 ns |
| clkgen_device_voltage | at most 1.98 V | 1.13 V | 1.23 V | 1.07 V | 1.57 V |
| clock generator start | | 39.4 us | 13.1 us | 19.1 us | 12.4 us |
| ota_gain | at least 50 dB | 54.1 dB | 52.0 dB | 52.0 dB | 54.1 dB |
| ota_supply | at most 100 nA | 44.0 nA | 44.8 nA | 44.7 nA | 44.7 nA |
| ota_tail_headroom | at least 0.1 V | 0.132 V | 0.369 V | 0.369 V | 0.132 V |
| IBIAS pin with the host's sink | | 0.224 V | 0.364 V | 0.323 V | 0.347 V |
| sink_strength (gate 0.8 V) | at least 2.7 uA | 26.4 uA | 32.7 uA | 32.7 uA | 26.4 uA |
| trim_code4 | within 0.1% | 0.016% | 0.015% | 0.016% | 0.015% |
| trim steps | 0.8 to 1.2% | 0.94 to 1.07% | 0.94 to 1.07% | 0.94 to 1.07% | 0.94 to 1.07% |
| divider current | | 117.7 nA | 87.0 nA | 117.7 nA | 87.0 nA |

Every row above comes from the sixth `make crossings` run (seven jobs, on the cells of commit 76b9864, with the final PMOS of the clock generator in an n-well on the rail). The pump, devices, OTA and trim figures are those of the fifth run to the last digit shown, since their cells and benches did not change. The clock generator's device voltage now includes the rail against each final PMOS gate, which is the largest pair at every crossing.

pump_capacity misses by 0.2% at ff_caphigh_hot. The flying capacitance was sized into a window between this row and pump_open at fast_hot with cap low, which holds with 1% to spare, so the miss is listed in signoff/pending rather than mended by a smaller capacitor. clkgen_boost_swing misses by 0.2% at ff_hot_low_vin. Longer turn latch PMOS (l 1 um in place of 0.5 um, against their leakage at 70 C) gave the same swing as at l 0.5 um in a probe run of the clock generator bench at that crossing, on the cells before the turn latches' 3 um clear, so the swing is lost to the latches' load on the sequencer's timing rather than to leakage, and the miss is listed.

The clock generator's power and the loss line are budgeted at tt and VIN 0.5 V only. At the crossings they come to 0.60 to 1.39 uW (clock generator, with the bench's stand-in of the drawn pump) and 0.67 to 1.48 uW (loss line), and they are not judged there.

## Load bench at ff_caphigh_hot

The efficiency row is held at ff_caphigh_hot, where the pump is strongest (high capacitors) and the leakage largest (ff, 70 C), by the load bench in the same run (`signoff sim crossings/crossings.toml load --corner ff_caphigh_hot --at vdd=0.5 --samples 0`). The loop starts further from the bench's written state here, so the corner gives the bench up to 150 us before its load step.

| Row | Limit | ff_caphigh_hot, VIN 0.5 V |
|---|---|---|
| efficiency, 1 uA | at least 18% | 18.62% |
| output_noload, output_load | 1.14 to 1.26 V | 1.1999 V, 1.1980 V |
| load_regulation | at most 30 mV/uA | 1.87 mV/uA |
| ripple, 1 uA, 100 pF | at most 20 mV p-p | 6.2 mV |
| input power at no load | | 6.48 uW |
| loadstep_settle, loadstep_overshoots | at most 100 us, at most 2 | 14 us, 0 |

Every row is met. The efficiency row rests on the final PMOS wells of the clock generator being on the rail, without which the low phase's PMOS leaked about 1.2 uA at 70 C (note "Final PMOS leakage at ff, 70 C with high capacitors").

## Function bench at 0 and 70 C

Power-up from VIN alone into 100 pF at 1 uA, at the corner's VIN (tt 0.5 V, ss 0.45 V, ff 0.6 V), with the settling time counted from the end of the 10 us ramp.

| Process | 0 C | 70 C |
|---|---|---|
| tt | 1.199 V, settled in 122 us, overshoot 2.1% (tt_cold) | 1.200 V, settled in 138 us, overshoot 3.1% (tt_hot) |
| ss | 1.199 V, settled in 189 us, overshoot 3.2% (slow_cold) | 1.199 V, settled in 165 us, overshoot 3.1% (ss_hot) |
| ff | 1.199 V, settled in 78 us, overshoot 1.9% (ff_cold) | 1.199 V, settled in 103 us, overshoot 2.8% (fast_hot) |

These come from the sixth `make crossings` run. Every case starts and regulates, the typical process cold and the F1 case of the review (tt, 0 C, VIN 0.5 V, 1 uA) included, with no run past 1.26 V.

The stretch case at VIN 0.40 V, which the function bench also runs, here at 1 uA since `--at iload=1u` applies to it too (CI's stretch row has 0.5 uA), starts at tt_cold, tt_hot, ss_hot and ff_cold but is still moving at the end of the run (5.7 to 17.1 mV between the last two groups of 10 periods), and does not start at slow_cold and fast_hot (below 0.001 V).

## Start-up cases

`make startup-cases` (crossings/startup_cases.sh, on the ramp_long and sag benches of crossings/crossings.toml) runs two start-ups of the whole circuit that CI does not, with 1 uA and 100 pF. The ramp takes the cell from 0 to the corner's VIN in 3 ms (benches/ramp.sp with `--at ramp=3m`). The shadow starts settled at the corner's VIN, takes the cell to 0.25 V in 100 us, holds it there for 100 us and brings it back in 100 us (benches/sag.sp), and its settling is counted from the cell's return at 350 us. Both run until the output has settled (note "Runs that end once settled"), and both use the extracted pump with the schematic blocks.

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| 3 ms ramp: cell when VOUT passes 0.1 V | 0.381 V | 0.428 V | 0.453 V |
| 3 ms ramp: cell when VOUT passes 1.14 V | 0.424 V | 0.450 V | 0.487 V |
| 3 ms ramp: settled output | 1.1983 V | 1.1993 V | 1.1988 V |
| 3 ms ramp: settling after the ramp's end | 0 us | 55 us | 0 us |
| 3 ms ramp: overshoot | 3.9% | 3.3% | 3.9% |
| shadow: lowest VOUT in the shadow | 0.3 mV | 0.03 mV | 0.6 mV |
| shadow: lowest rail in the shadow | 0.389 V | 0.491 V | 0.137 V |
| shadow: settled output | 1.1991 V | 1.1993 V | 1.1994 V |
| shadow: settling after the cell's return | 94 us | 156 us | 75 us |
| shadow: overshoot | 2.6% | 3.2% | 2.8% |

These come from one `make startup-cases` run on the cells of commit 2afa214; the cell voltages are the source's value at that time, 1 kOhm ahead of the pin. Every case starts, and none waits: in the shadow the output falls to zero while the cell is at 0.25 V, and the generator and the loop start again from whatever state the shadow left them in. On the slow ramp the pump starts only once the cell is at 0.43 V at slow_cold and at 0.45 V at fast_hot, where the leakage of the LVT logic at 70 C holds the start-up doubler's rail lowest. At fast_hot the output passes 1.14 V with the cell at 0.487 V, above the 0.45 V at which the CI corner's startup row steps it. The same ramp at ff, 70 C ending at VIN 0.45 V (ff_hot_low_vin, `signoff sim crossings/crossings.toml ramp_long --corner ff_hot_low_vin --at ramp=3m --at iload=1u`, cells of commit 736aa51) starts with no margin at all: the start-up doubler holds the rail at 0.39 to 0.46 V, below 1.1 VIN, until the cell is at 0.45 V, the output passes 0.1 V at 3.03 ms and 1.14 V at 3.25 ms, and it is still moving 8.75 mV between the last two groups of ten periods when the run ends at 3.3 ms. The leakage of the rail's LVT logic at 70 C is what holds the rail down, and the item stands in signoff/pending as startup_margin_hot.

The turn latches got their 18 fF capacitors (commit ef0fd7f) after the table above was made. A `make startup-cases` run on the cells of commit 2aabed0 (tree of commit cebeb8d) then found the 3 ms ramp locked at slow_cold (VOUT 0.016 mV at 3.1 ms) and at ff_hot_low_vin (16 mV at 3.3 ms), while the shadows started (VOUT 1.1990, 1.1993 and 1.1991 V, settling 90, 158 and 75 us after the cell's return at tt, slow_cold and fast_hot). The turn latch's clear could not carry the 18 fF down at the lowest rail (note "The turn latch's clear at the lowest rail"), and its NMOS are now 3 um wide. On those cells (commit 4526a2a), `signoff sim crossings/crossings.toml ramp_long --corner CORNER --at ramp=3m --at iload=1u --samples 0` at slow_cold passes 0.1 V at 2.89 ms with the cell at 0.434 V and 1.14 V at 3.03 ms, and settles at 1.1993 V 78 us after the ramp's end with 3.2% overshoot; at ff_hot_low_vin it passes 0.1 V at 3.02 ms and 1.14 V at 3.25 ms and is still moving 9.64 mV between its last groups when the run ends at 3.3 ms, as before (startup_margin_hot). The 3 ms ramps at tt and fast_hot and the shadows were not run again on these cells. With the final PMOS wells on the rail, the same ramp at ff_hot_low_vin passes 0.1 V at 3.02 ms and 1.14 V at 3.24 ms and is still moving 9.98 mV between its last groups at 3.3 ms; the other 3 ms ramps and the shadows were not run on those cells.

## Poly temperature coefficient

ngspice applies no temperature coefficient to the body of res_xhigh_po. The kit writes the body's resistance as an expression of its own voltages, and ngspice leaves out the tc1, tc2 and tnom of the body's .model on such a resistor, so every run simulates the poly at its 25 C value. The clock generator's dead time, B margins and B line share rest on res_xhigh_po_0p35 delays (150, 250 and 300 um), and most of the regulator's current at 70 C is the divider's, 12 MOhm of res_xhigh_po_0p69. `make poly-tc` (crossings/poly_tc.py on crossings/poly_tc.toml) runs this crossing outside CI. Every run keeps its folder and log under build/poly_tc/runs, and build/poly_tc/summary.md holds the tables that the script prints.

### Factor

The script copies the kit's subcircuit to build/poly_tc/xhigh_po_frozen.spice with the body's voltage and substrate factors held at their zero-bias value of 1, so that the body becomes a plain resistor on the kit's resbody model and ngspice applies its coefficients. The factor bench (build/poly_tc/factor.sp, in the same configuration) holds 0.1 V across each device and sweeps the temperature, at tt for res nominal, slow_cold for res high and fast_hot for res low.

| Device | Res | Model | 0 C | 25 C | 30 C | 70 C |
|---|---|---|---|---|---|---|
| 0.69 x 100 um | nominal | kit | 1.0000 | 315.45 kOhm | 1.0000 | 1.0000 |
| 0.69 x 100 um | nominal | frozen | 1.0634 | 315.45 kOhm | 0.9877 | 0.8944 |
| 0.69 x 100 um | high | frozen | 1.0672 | 362.77 kOhm | 0.9870 | 0.8876 |
| 0.69 x 100 um | low | frozen | 1.0597 | 268.14 kOhm | 0.9885 | 0.9011 |
| 0.35 x 300 um | nominal | kit | 1.0000 | 2212.57 kOhm | 1.0000 | 1.0000 |
| 0.35 x 300 um | nominal | frozen | 1.0634 | 2212.57 kOhm | 0.9877 | 0.8943 |
| 0.35 x 300 um | high | frozen | 1.0672 | 2544.45 kOhm | 0.9870 | 0.8876 |
| 0.35 x 300 um | low | frozen | 1.0597 | 1880.69 kOhm | 0.9885 | 0.9011 |

Values other than those at 25 C are ratios to the 25 C value. At res high and low the kit's own subcircuit also stays within 0.01% of its 25 C value at every temperature. The frozen copy follows the model as written, 1 + tc1 (T - 25) + tc2 (T - 25)^2 with tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6/K^2. With rs at 2000 ohm/sq (nominal), 2300 (high) and 1700 (low), tc1 is -2.47e-3, -2.62e-3 and -2.32e-3/K. The heads keep their own coefficient, which ngspice applies and which moves these devices by less than 0.01%. The script stops if a frozen reading, at the sweep's points or at the corner's own temperature, is more than 2e-4 away from the model's factor.

The architecture states the factor as 1 + tc1 (T - 30) + tc2 (T - 30)^2 with tc1 = -1.47e-3/K, which leaves out the sheet-resistance term and takes 30 C as its reference. It gives about half of the kit's change at 70 C and two thirds at 0 C. The crossing uses the kit's factor.

| Corner | Temperature | Res | Kit's factor | Architecture's factor |
|---|---|---|---|---|
| slow_cold | 0 C | high | 1.0672 | 1.0465 |
| fast_hot | 70 C | low | 0.9011 | 0.9455 |

### Scaled cells

The script copies every cell of ip/ to build/poly_tc/scaled/CORNER and multiplies the body length of each res_xhigh_po, l - 0.0592 um, by the corner's factor, with the heads kept as drawn. At fast_hot the 300 um poly becomes 270.33 um and the divider's top leg 2284.87 um in place of 2535.72 um. Each folder lists the new lengths in lengths.csv.

A new length also changes the poly's capacitance, which the kit puts half on each end (0.106 fF/um2 over the poly's area, 4.7 fF on each end of a 300 um device). That is comparable with the gates that the delay poly drives, so the scaled copies move the RC delays by more than the factor. A second set of copies, build/poly_tc/held/CORNER, has the same lengths and a capacitor on each poly end that restores the drawn capacitance (negative at slow_cold, where the poly is longer). The held copies are the nearer to silicon, and the scaled copies bound the effect from the far side.

### Benches

The clock generator runs on a copy of benches/clkgen.sp that adds a measurement of the B line share after the bench's own, so every other figure is the bench's. share_min_ns is the shortest time in the last period for which the share PMOS is on (share_bar below half the rail) at a B edge, and share_left_max_v the largest voltage left between B and BN when a share ends. A second copy (clkgen_late) runs 20 us longer and measures the period from 59 to 60 us. At slow_cold the first B pulse comes less than a period before the bench's own period from 39 to 40 us, so the bench's figures there are of a generator that is still starting. The OTA and trim benches run as they are, and the regulator's current is the OTA bench's ota_supply_na plus the trim bench's divider_current_na (code 4, VOUT 1.2 V).

Each run is

    signoff sim crossings/poly_tc.toml BENCH -j 1 --corner CORNER --samples 0 --out build/poly_tc/runs/SET_BENCH_CORNER -D cells=FOLDER

with FOLDER ip (drawn), build/poly_tc/scaled/CORNER (scaled) or build/poly_tc/held/CORNER (held), two at a time. The figures are from the schematics of the clock generator, the OTA and the divider, since none of these benches holds the pump.

### Results

| Figure | Limit | slow_cold drawn | slow_cold scaled | slow_cold held | fast_hot drawn | fast_hot scaled | fast_hot held |
|---|---|---|---|---|---|---|---|
| clkgen_dead_time, 39 to 40 us | at least 5 ns | 42.04 | 43.56 | 42.78 | 9.70 | 8.95 | 9.15 |
| clkgen_boost_margin, 39 to 40 us | at least 5 ns | 19.31 | 20.84 | 18.44 | 10.77 | 9.10 | 9.53 |
| clkgen_boost_swing, 39 to 40 us | at least 1.8 VIN | 1.878 | 1.879 | 1.879 | 1.818 | 1.819 | 1.819 |
| power_uw, 39 to 40 us | | 0.579 | 0.579 | 0.578 | 2.286 | 2.275 | 2.283 |
| start_us | | 34.30 | 34.53 | 33.48 | 11.09 | 11.08 | 11.08 |
| share_min_ns, 39 to 40 us | | 24.24 | 26.87 | 26.30 | 7.67 | 6.74 | 7.17 |
| share_left_max_v, 39 to 40 us | | 0.309 | 0.297 | 0.300 | 0.035 | 0.032 | 0.041 |
| clkgen_dead_time, 59 to 60 us | at least 5 ns | 41.92 | 43.53 | 42.62 | 9.67 | 8.95 | 9.16 |
| clkgen_boost_margin, 59 to 60 us | at least 5 ns | 19.34 | 20.54 | 18.61 | 10.77 | 9.18 | 9.48 |
| clkgen_boost_swing, 59 to 60 us | at least 1.8 VIN | 1.879 | 1.880 | 1.879 | 1.818 | 1.819 | 1.819 |
| ota_supply | at most 100 nA | 44.1 | 44.1 | 44.1 | 45.0 | 44.9 | 44.9 |
| divider current | | 87.0 nA | 81.5 nA | 81.5 nA | 117.7 nA | 130.6 nA | 130.6 nA |
| regulator current | at most 0.20 uA | 0.131 | 0.126 | 0.126 | 0.163 | 0.176 | 0.176 |

These figures come from the second `make poly-tc` run (two jobs, on the tree of commit 2afa214), with the turn latches in the clock generator and the OTA's bias drawn from VIN; the drawn columns repeat the clkgen, ota and trim benches of that tree. At fast_hot the poly delays shorten by about 10%, and the tightest margin, B1N's return to the rail before P1 falls, drops from 10.77 ns to 9.53 ns with the capacitance held and to 9.10 ns without. The dead time falls to 9.0 ns and the share to 6.7 ns, and the swing does not move. At slow_cold the margins stay above 18 ns. Every clock generator row is met at both corners, in both periods.

The divider's current follows 1/factor, from 117.7 to 130.6 nA at fast_hot, against about 124.5 nA with the architecture's factor. The OTA's supply does not move, because its only poly is a res_high_po, whose coefficient ngspice applies. The regulator therefore takes 0.176 uA from VOUT at fast_hot with the coefficient, within the 0.20 uA budget, and 0.126 uA at slow_cold.

A run of the same crossing on the cells of commit 8472f48, the generator before the turn latches and the OTA with its bias from VOUT, gave 0.226 uA at fast_hot (0.096 uA of OTA supply with 0.131 uA of divider), which the OTA's new bias branch has closed, and 7.11 ns falling to 6.37 ns (held) for the fast_hot margin.

A third `make poly-tc` run (two jobs, tree of commit cebeb8d, cells of commit 2aabed0 with the turn latches' 18 fF) gave at slow_cold dead time 42.74, 43.94 and 43.42 ns, B margin 29.96, 30.78 and 29.27 ns and swing 1.870, 1.872 and 1.871 VIN (drawn, scaled, held), at fast_hot dead time 9.71, 9.00 and 9.18 ns, B margin 10.84, 9.27 and 9.60 ns and swing 1.813, 1.815 and 1.814 VIN, the same figures 20 us later within 0.8 ns, and the regulator's current 131.1, 125.6 and 125.6 nA at slow_cold and 162.6, 175.5 and 175.5 nA at fast_hot: every figure meets its limit. It was not run again after the turn latches' clear went to 3 um or after the final PMOS wells went to the rail.

The script exits with 0 when every figure is read and meets its limit, 1 when a figure misses its limit, and 2 when a run fails or a figure is missing. The second run exited with 0.
