# wk_ota DC gain and the pair's drain headroom

The gain is taken with OUT at the sink's gate voltage for 1 uA. The sink is nfet_01v8_lvt of W/L 4/2 in the pump, and the ota bench carries a copy of it with its drain at 0.7 V. The input pair is three pfet_01v8_lvt of 18/20 in series a side (W/L 0.3, 1080 um2), with its n-well on VOUT, and the mirror is six nfet_01v8 of 1.5/20 in series a side (180 um2).

| Figure (ota bench, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| ota_gain_db | 53.1 | 53.3 | 51.9 |
| ota_gate_v | 0.487 | 0.524 | 0.440 |
| pair_vsd_v | 0.44 | 0.51 | 0.36 |
| tail_vds_v (VOUT 1.14 V) | 0.24 | 0.131 | 0.36 |

At the crossings the gain stays between 51.9 and 53.3 dB (tt at 0 and 70 C, slow_cold at 70 C and at VIN 0.6 V, fast_hot at 0 C and at VIN 0.45 V), and between 50.5 and 53.3 dB over sink currents of 0.13 to 2.7 uA at the three corners (exploration deck with the bench's loads).

## First cut

With an nfet_01v8 sink of 2/2 and a pair of three 16/20 in series, the gain was 50.6 dB at tt, 52.0 dB at slow_cold and 43.2 dB at fast_hot (ota bench, schematic). The pair's drain sits at OUT, which the sink sets, and its source one VSG above 0.4 V, so at fast_hot it kept only about 0.2 V of VSD. The kit's L 20 um LVT PMOS reaches an Early voltage of only 6 V at 0.2 V of VSD, against 20 V at 0.35 V.

## Attempts on the way

The LVT sink moves GATE down by about 0.11 V, and a narrow pair raises VSG, so both add to the pair's VSD. Each step below is from an exploration deck with the bench's sink copy and a fixed FB (schematic).

| Pair | Mirror | Sink | tt | slow_cold | fast_hot | Seen |
|---|---|---|---|---|---|---|
| one 6/20 | five 2.5/20 | lvt 2/2 | 48.9 | 49.3 | 47.0 dB | the pair's own output resistance limits the gain |
| three 18/20, n-well on the tail | six 2.5/20 | lvt 4/2 | 52.6 | 53.2 | 49.3 dB | without the body effect the pair keeps only 0.28 V at fast_hot |
| three 18/20 | six 2.5/20 | lvt 4/2 | 53.2 | 53.3 | 52.3 dB | kept, then the mirror was narrowed for speed (ota-release-windup.md) |

Going from a 2/2 to a 4/2 sink gave 1.3 dB at fast_hot. A pair of 24/20 devices buys tail headroom at slow_cold (0.125 V) but adds 33% of gate capacitance on FB, which the divider drives through 2.7 MOhm.

## Leakage on OUT

The hold's replica and its switch hang on OUT. With one 40/0.5 LVT switch the off leakage at fast_hot loaded OUT and the gain fell to 50.5 dB, against 52.1 dB with the replica removed (exploration deck, schematic). Two 40/1 switches in series give 51.9 dB. The feed PMOS, off at VSG = VIN - VOUT, costs a further 0.2 dB.
