# Crossings

The CI corners pair the transistor corner with the usual sense of the passives and a fixed VIN. The crossings below break those pairings. They were run once with `make crossings` (crossings/run.sh on crossings/crossings.toml, four jobs), outside CI; each run's folder and log is under build/crossings. The pump is the extracted layout with the schematic PNP beside it, and every other block is its schematic, as in signoff/wattkin.toml.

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
| clkgen_boost_swing | at least 1.8 VIN | 1.852 | 1.840 | 1.805 | 1.910 |
| clkgen_boost_margin | at least 5 ns | 17.99 ns | 15.37 ns | 10.69 ns | 15.40 ns |
| clkgen_dead_time | at least 5 ns | 38.52 ns | 15.48 ns | 14.37 ns | 16.55 ns |
| clkgen_device_voltage | at most 1.98 V | 0.92 V | 0.97 V | 0.88 V | 1.20 V |
| clock generator start | | 35.4 us | 13.1 us | 20.1 us | 12.2 us |
| ota_gain | at least 50 dB | 54.1 dB | 52.1 dB | 52.1 dB | 54.1 dB |
| ota_supply | at most 100 nA | 91.0 nA | 95.9 nA | 95.8 nA | 91.1 nA |
| ota_tail_headroom | at least 0.1 V | 0.131 V | 0.364 V | 0.364 V | 0.131 V |
| sink_strength (gate 0.8 V) | at least 2.7 uA | 26.4 uA | 32.7 uA | 32.7 uA | 26.4 uA |
| trim_code4 | within 0.1% | 0.016% | 0.015% | 0.016% | 0.015% |
| trim steps | 0.8 to 1.2% | 0.94 to 1.07% | 0.94 to 1.07% | 0.94 to 1.07% | 0.94 to 1.07% |

Every row above comes from the third `make crossings` run (eight jobs, commit 762d9d5), with the kick transfer and the 10 ns B line share in the clock generator, the bench's stand-in of the drawn pump, the OTA with 0.75/10 mirror devices and 2.2 pF, and the divider with one device a leg. The pump, devices and OTA figures are the same as in the second run, whose cells did not change. clkgen_boost_swing, which missed by 0.1% at ff_hot_low_vin before the longer share, is met there now.

pump_capacity misses by 0.2% at ff_caphigh_hot. The flying capacitance was sized into a window between this row and pump_open at fast_hot with cap low, which holds with 1% to spare, so the miss is listed in signoff/pending rather than mended by a smaller capacitor.

The clock generator's power and the loss line are budgeted at tt and VIN 0.5 V only. At the crossings they come to 0.56 to 1.62 uW (clock generator, with the bench's stand-in of the drawn pump) and 0.61 to 1.71 uW (loss line), and they are not judged there.

## Function bench at 0 and 70 C

Power-up from VIN alone into 100 pF at 1 uA, at the corner's VIN (tt 0.5 V, ss 0.45 V, ff 0.6 V).

| Process | 0 C | 70 C |
|---|---|---|
| tt | 1.198 V, settled in 113 us (tt_cold) | 1.199 V, settled in 151 us, overshoot 3.1% (tt_hot) |
| ss | 1.199 V, settled in 186 us (slow_cold) | 1.199 V, settled in 179 us (ss_hot) |
| ff | 1.198 V, settled in 89 us (ff_cold) | 1.198 V, settled in 114 us (fast_hot) |

These come from the third `make crossings` run. Every case starts and regulates, the typical process cold and the F1 case of the review (tt, 0 C, VIN 0.5 V, 1 uA) included, with no run past 1.26 V. ss at 0 C did not start before the kick transfer (the note "The whole circuit does not start at slow_cold: four attempts").

The stretch case at VIN 0.40 V and 0.5 uA, which the function bench also runs, starts at tt_hot and ss_hot but is still moving at the end of the run (5.5 and 7.6 mV between the last two groups of 10 periods), and does not start at tt_cold, slow_cold, ff_cold and fast_hot (below 0.001 V).
