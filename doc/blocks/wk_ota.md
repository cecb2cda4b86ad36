# Error amplifier and start-up hold (wk_ota)

wk_ota compares FB, a third of VOUT, with the 0.4 V reference and drives GATE, the sink's gate in the pump. It is a five-transistor OTA with a PMOS input pair, supplied from VOUT and biased from the IBIAS pin, with a Miller capacitor from GATE to VOUT. Nine tenths of the pin current are drawn from VIN, so the OTA takes about 45 nA from VOUT. A start-up hold, supplied from VIN, clamps GATE near the sink's turn-on until the OTA can take over, and then draws nothing.

| Port | Use |
|---|---|
| VOUT | supply of the OTA, and the Miller capacitor's far plate |
| VSS | ground |
| INP | FB from the divider, GATE rises with it |
| INN | VREF, 0.4 V |
| OUT | GATE |
| IBIAS | 50 nA sunk out of the pin by the host, nine tenths of it from VIN |
| VIN | supply of the hold, its latch, its power-on reset and most of the bias current |

## Equations

Ten equal native 1/20 um NMOS units share the pin current at a common source on IBIAS. Once the hold has released, nine have their drains on VIN and the tenth, the split, has its drain on the bias diode at VOUT, so the diode carries about 5 nA and VIN the rest. The pin then sits one native VGS below VIN, 0.22 V at slow_cold and VIN 0.45 V, which leaves the host's sink in saturation. The bias diode is two 3/20 um LVT PMOS in series, whose VSG at 5 nA is within 1 mV of an 8/8 um diode's at 50 nA, and the 6.4/8 um tail copies eight times its current, 40 nA. Every nA that the OTA takes from VOUT costs the pump five from the cell, so the split leaves the pump about 50 nA more for the shunt (note "IBIAS pin headroom with the bias fed from VIN").

While the hold is engaged the nine units are off (their gates are on RUN, the complement of HOLD), the split takes the whole pin current out of the bias node, and an 8/8 um diode switched in beside the bias diode gives the released VSG at that current. Without it, a 5 nA bias node on a fast ramp rose above VOUT and starved the keeper, and the hold released near 0.7 V (note "Early release with a 5 nA bias node"). The pair works in weak inversion, so each side's transconductance is about I_TAIL / (2 n U_T), 0.55 uS at tt. The DC gain is that transconductance times the output resistance of the long pair and mirror stacks at GATE.

Round the loop, a change of VOUT reaches FB as a third of itself, GATE as A/3 of itself, the sink current through the sink's transconductance g_SINK, and the pump's output current through the multiplication M of the well and the PNP. The pump's output resistance R_OUT closes the loop:

    T = (A / 3) g_SINK M R_OUT,   dVOUT / dI_LOAD = R_OUT / (1 + T)

At tt, VIN 0.5 V and 1 uA the sink carries about 0.25 uA. The pump bench gives the sink 10 uS at 0.5 uA, so g_SINK is about 5 uS there, and with A of 53.6 dB, M of 2.8 and R_OUT of 0.69 MOhm the loop gain is about 1500 (64 dB). By this hand estimate a 1 uA step of load moves VOUT by about 0.5 mV, and the load bench gives 0.2 mV/uA at that point. The finite-gain share of the error budget is 1.0%, and it asks for at least 50 dB of OTA gain at every corner, since 40 dB gave 1.1 to 1.4% at slow_cold, VIN 0.45 V (design review, row R2). The budget_loop_gain row computes that share from the measured gain and the sink's transconductance once the behavioural model exists.

The Miller capacitor C_M makes GATE an integrator of the error, and near the target the output approaches its final value with the time constant 3 C_M / g_m, about 12 us for 2.2 pF (note "Miller capacitor and power-up time").

## Sizes

| Device | Size | Reason |
|---|---|---|
| bias split | ten nfet_05v0_nvt 1/20 um, common source on IBIAS | the native VGS moves far less over the corners than an LVT PMOS diode's VSG, which at VIN 0.45 V left the pin 0.06 V at slow_cold and too little VSD to copy at fast_hot. Equal units, because in narrow native devices the threshold rises |
| bias diode | two pfet_01v8_lvt 3/20 um in series | within 1 mV of an 8/8 um diode at 50 nA over the corners |
| hold bias | pfet_01v8_lvt 8/8 um behind a 1/4 um switch on HOLDOUT | gives the released VSG at the whole pin current while held. At 1/2 um the switch's off leakage lowered the tail by 8% at fast_hot |
| tail | pfet_01v8_lvt 6.4/8 um | eight times the bias diode's current, and the long channel keeps the ratio from following the tail's VDS |
| input pair | three pfet_01v8_lvt 18/20 um in series a side, n-well at VOUT | W/L 0.3 raises VSG and leaves 0.36 V across the pair at fast_hot with the LVT sink. 1080 um2 a side holds the offset, and the body effect lifts the tail where the pair's drain headroom is least (design review, rows R3, R4 and G3). |
| mirror | six nfet_01v8 0.75/10 um in series a side | half the gate of 1.5/20 um at the same W/L, so the mirror charges within microseconds of the release (design review, row S4) |
| Miller capacitor | cap_mim_m3_1 33.2 x 33.2 um, 2.2 pF | 3 pF left the slow_cold power-up creeping back from the release dip, and 1.5 pF overshot by 9% at VIN 0.6 V |
| release sense | pfet_01v8_lvt 3/20 um, gate on VREF, source on the tail | half a pair device, so its share of the tail follows FB steeply |
| keeper copy | pfet_01v8_lvt 1.8/20 um | about 6 nA, the sense current with FB 30 mV below VREF |
| keeper mirror | nfet_01v8 1/4 um | small, so the keeper follows a fast ramp |
| power-on reset | pfet_01v8_lvt 2/0.5 um against nfet_01v8 0.42/8 um | holds the latch reset until VOUT is about 0.1 V above VIN |
| hold switch driver | pfet_01v8_lvt 4/0.5 um | charges the 0.7 pF of switch gate within 1 us at VIN 0.45 V, slow_cold |
| replica feed | res_high_po_0p35, 1.2 MOhm, through a 4/0.5 um LVT PMOS | the linear poly avoids false operating points that res_xhigh_po gives once the switch is off (note "False operating points around wk_ota") |
| sink replica | nfet_01v8_lvt 80/2 um, twenty sinks wide | the feed and the Miller current of a fast ramp look like a few nA in the sink |
| hold switches | two nfet_01v8_lvt 40/1 um in series | on from VIN 0.45 V at slow_cold, and the stack keeps their off leakage from costing gain at fast_hot |

The mirror is 45 um2 a side, below the 50 um2 a device that the design review asked for against offset (row R4). The offset budget is met over the mismatch run (budget_offset below), so the mirror was left at the size that the start-up needs.

## Start-up hold

While VOUT is low the OTA cannot drive GATE, and the Miller capacitor would carry the rising output into it and turn the sink on. The hold clamps GATE to the sink replica, fed from VIN through the 1.2 MOhm feed, which holds the sink at a few nA while GATE still starts near the sink's turn-on (design review, rows R1 and F2). A latch supplied from VIN releases the hold once the OTA can take over, and nothing in the hold draws current afterwards.

| Node | Held | Released |
|---|---|---|
| RELEASE | pulled low by the keeper | at TAIL, no current |
| HOLD (VIN supply) | VIN | 0 |
| HOLDOUT (VOUT supply) | 0 | VOUT |
| DRIVE (VIN supply) | VIN, replica switches on | 0 |
| feed PMOS | on, gate at HOLDOUT | off, VSG = VIN - VOUT |

The release sense is a third branch of the tail with its gate on VREF. Its current outruns the keeper only when the tail is established and FB is within about 30 mV of VREF, so on a slow power-up the hold lets go just below the target, and GATE then falls by only tens of mV (see Measured). A hold that released early, near 0.85 V, let the OTA wind GATE down while the output was still low, and the output then ran past 1.26 V at tt, 0 C (design review, row F1). On a fast power-up the pair's gate capacitance lifts FB, and the release follows the tail alone, which is harmless because the Miller current then exceeds the OTA's pull-down. The power-on reset compares VOUT with VIN and holds the latch reset until the keeper conducts, so the latch always comes up held.

## Measured

The figures below come from the `.ci/run` of commit 4526a2a on a clean clone, from its `signoff run signoff/wattkin.toml`. The ota bench runs the schematic of the OTA with the schematic divider and a copy of the sink, at the corner of each column. An ideal servo sets the reference for 1 uA in the sink copy for the operating points, the gain comes from a short DC sweep around that point, and a transient from zero ramps VIN and VOUT through the hold and its release. The offset share of the error budget comes from the load bench (extracted pump with schematic blocks) over the mismatch run at tt, ten fixed-seed samples at each of VIN 0.45 and 0.6 V, as the mean and 3 sigma of the difference between VREF and FB, referred to the output.

| Row or figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ota_gain, OUT at the sink's gate for 1 uA | at least 50 dB | 53.6 dB | 54.1 dB | 52.0 dB |
| ota_supply, released, from VOUT | at most 100 nA | 44.9 nA | 44.1 nA | 44.9 nA |
| ota_tail_headroom, VOUT 1.14 V | at least 0.1 V | 0.238 V | 0.132 V | 0.369 V |
| tail current at VOUT 1.14 V | | 39.8 nA | 38.7 nA | 39.8 nA |
| GATE for 1 uA in the sink copy | | 0.487 V | 0.524 V | 0.439 V |
| pair VSD at that point | | 0.439 V | 0.508 V | 0.355 V |
| sink current while held, VOUT resting at 0.7 V | | 6.0 nA | 1.5 nA | 15.2 nA |
| sink current while held, VOUT passing 0.7 V at 100 mV/us | | 16.5 nA | 8.1 nA | 24.5 nA |
| VOUT at the release, 3 mV/us ramp | | 1.071 V | 1.099 V | 1.065 V |
| VOUT at the release, 100 mV/us ramp | | 1.032 V | 1.152 V | 0.924 V |
| GATE at the release, and its lowest value up to the target | | 0.280 V, 0.246 V | 0.289 V, 0.277 V | 0.248 V, 0.195 V |
| largest HOLD after the release | | 0.2 mV | 0.2 mV | 0.6 mV |
| HOLD after VOUT falls to zero | | 0.500 V | 0.450 V | 0.600 V |
| GATE slew with VOUT 3% high | | 5.6 mV/us | 6.0 mV/us | 4.2 mV/us |

| Row | Bench | Limit | Mismatch run, tt |
|---|---|---|---|
| budget_offset | load | within 2.0%, 3 sigma | -0.50 to +0.83% |

After the release GATE falls by 12 to 53 mV before the output reaches its target, and the hold re-arms to VIN once VOUT falls to zero. budget_loop_gain, the finite-gain share, comes from the behavioural model with this OTA's gain: 0.137%, 0.096% and 0.310% at tt, slow_cold and fast_hot against 1.0% (model bench of the same run, datasheet "Wattkin regulated charge pump", section "Behavioural model").

## Not met

Every row of the OTA is met. With nine tenths of the bias drawn from VIN the regulator takes 0.145, 0.131 and 0.162 uA from VOUT at tt, slow_cold and fast_hot (capacity bench of the same run), within the 0.2 uA budgeted, and the loaded rows at fast_hot, VIN 0.45 V are met.

- The mirror is smaller than the design review asked for (see Sizes). The offset budget is met.
- The keeper mirror of 1/4 um devices sets most of the release threshold's mismatch, about 12% of the keeper current.
