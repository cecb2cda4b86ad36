# Feedback divider (wk_divider)

wk_divider feeds a third of VOUT to the OTA's FB input. It is a string of identical res_xhigh_po_0p69 units, 0.69 x 19.21 um and 60.6 kOhm each, with three trim segments at its foot that the static straps T2, T1 and T0 short through NMOS switches.

| Port | Use |
|---|---|
| VOUT | top of the string |
| FB | tap, to the OTA's INP |
| VSS | foot of the string, and the body of the switches |
| T2, T1, T0 | trim straps, each to VOUT (segment shorted) or VSS |

## Ratio and trim

The top leg holds 132 units and the bottom leg 63 fixed units above segments of 4, 2 and 1 units. A strap at VOUT shorts its segment, so at trim code k (T2 the most significant bit) the bottom leg holds 70 - k units and the string 202 - k. The loop holds FB at VREF, so

    VOUT = VREF (202 - k) / (70 - k)

Code 4 gives 66 units against 198, a ratio of exactly one third and 1.2 V from the 0.4 V reference. The law is monotonic and rises with the code:

| Code | T2 T1 T0 | Units, bottom / string | VOUT at VREF 0.4 V | Against code 4 | Step to the next code |
|---|---|---|---|---|---|
| 0 | 0 0 0 | 70 / 202 | 1.1543 V | -3.81% | +0.95% |
| 1 | 0 0 1 | 69 / 201 | 1.1652 V | -2.90% | +0.97% |
| 2 | 0 1 0 | 68 / 200 | 1.1765 V | -1.96% | +0.99% |
| 3 | 0 1 1 | 67 / 199 | 1.1881 V | -1.00% | +1.00% |
| 4 | 1 0 0 | 66 / 198 | 1.2000 V | 0 | +1.03% |
| 5 | 1 0 1 | 65 / 197 | 1.2123 V | +1.03% | +1.05% |
| 6 | 1 1 0 | 64 / 196 | 1.2250 V | +2.08% | +1.07% |
| 7 | 1 1 1 | 63 / 195 | 1.2381 V | +3.17% | |

The steps of 0.95 to 1.07% lie inside the 0.8 to 1.2% of the trim rows. Every bench of the whole circuit runs at code 4, where T1 and T0 are open, so only the trim bench checks the segments and their order (design review, row C1).

## Sizes

The string is 198 units at code 4, 12.0 MOhm and 100 nA at 1.2 V and tt. The current is part of the 0.2 uA that the regulator may take from VOUT, and the pump's headroom row carries it.

The units are 0.69 um wide because a 0.35 um string mismatches by 0.82% at 3 sigma, above the 0.75% share of the divider in the error budget (design review, row R9).

Each switch is an nfet_01v8 of 10/0.15 um. With its gate at VOUT it has 156 Ohm at VGS 1.14 V and slow_cold, 0.26% of a unit, and it leaks about 1 pA at fast_hot. A 4/0.5 um switch had 850 Ohm at tt and pulled the first step down to 0.933% (note "wk_divider trim switch size").

Each leg is drawn as one res_xhigh_po device of its units in series (l = 2535.72 um for the top leg, 1210.23 um for the fixed bottom leg, 76.84, 38.42 and 19.21 um for the segments). ngspice spends about 27 us of cpu on every res_xhigh_po at every iteration, and the ten devices of the earlier schematic took about 19% of a whole-circuit run (note "Divider units and simulation time"). The merged heads move the code 4 ratio by about 0.01%. Mismatch keeps its statistics, since the kit scales each device's mismatch with the square root of its area.

## Behaviour in the loop

The Thevenin resistance at FB is 44 units, 2.7 MOhm. The OTA's input pair couples FB to VOUT through about 1.7 pF of gate capacitance against about 0.2 pF to ground, so FB follows VOUT with a ratio of 1/3 only below a few kHz and of about 0.8 above 100 kHz. The closed loop keeps a slow pole near the doublet that this coupling forms with the string, and the output creeps by a few mV for tens of microseconds after a disturbance (note "Slow tail of the loop after a disturbance"). The coupling also lifts FB on a fast power-up, which holds down the first overshoot.

The string stays at 12 MOhm for that reason. A string twice as long halves the regulator current, but it gives the slow_cold power-up a slow tail (startup_settle 177 us against the specification's 150 us), and a 3.3 pF capacitor from FB to ground, which removes the tail, lets the startup overshoot pass 10% (note "Output dip at the hold release, slow_cold startup").

## Measured

The figures below come from the `.ci/run` of commit 4526a2a on a clean clone, from its `signoff run signoff/wattkin.toml`. The trim bench runs the schematic of the divider alone, once for each code with VOUT held at 1.2 V, at the corner of each column. The divider share of the error budget comes from the load bench (extracted pump with schematic blocks) over the mismatch run at tt, ten fixed-seed samples at each of VIN 0.45 and 0.6 V, as the mean and 3 sigma of FB against a third of VOUT.

| Row or figure | Bench | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| trim_code4, ratio against one third | trim | within 0.1% | 0.015% | 0.015% | 0.016% |
| trim_step_min | trim | at least 0.8% | 0.945% | 0.945% | 0.944% |
| trim_step_max | trim | at most 1.2% | 1.067% | 1.067% | 1.066% |
| code 0 against code 4 | trim | | -3.81% | -3.81% | -3.81% |
| code 7 against code 4 | trim | | +3.17% | +3.17% | +3.17% |
| divider current at 1.2 V | trim | | 100.0 nA | 87.0 nA | 117.7 nA |

| Row | Bench | Limit | Mismatch run, tt |
|---|---|---|---|
| budget_divider | load | within 0.75%, 3 sigma | -0.40 to +0.51% |

The planted fault swapped_trim_segments exchanges the T1 and T0 segments. In the same run signoff caught it through trim_step_min, which fell to -1.04%.

## Not met

Every row of the divider is met. Its 117.7 nA at the low resistor corner and the OTA's 44.9 nA make 0.162 uA from VOUT at fast_hot (capacity bench of the same run), within the 0.2 uA budgeted, since the OTA's bias is drawn from VIN.
