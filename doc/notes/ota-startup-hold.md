# wk_ota start-up hold

While VOUT is low the OTA cannot drive GATE, and the Miller capacitor would carry the rising output into GATE. The hold therefore clamps GATE to a replica of the sink (nfet_01v8_lvt 80/2, twenty sinks wide) fed from VIN through 1.2 MOhm, and a latch releases it once the OTA can take over. The latch is powered from VIN, forced to the held state by a power-on reset, and draws nothing once released.

## Operation

| Node | Held | Released |
|---|---|---|
| RELEASE | pulled low by the keeper through xlatch | at TAIL, no current |
| HOLD (VIN supply) | VIN | 0 |
| HOLDOUT (VOUT supply) | 0 | VOUT |
| DRIVE (VIN supply) | VIN, replica switches on | 0 |
| feed PMOS | on, gate at HOLDOUT | off, VSG = VIN - VOUT |

The release sense is a third branch of the tail (pfet_01v8_lvt 3/20, gate on VREF). Its current outruns the keeper (about 6 nA, copied from the bias) only when the tail is established and FB is within about 30 mV of VREF. The latch then turns its own pull-down off, so neither the sense nor the keeper draws current after the release. The power-on reset compares VOUT with VIN (a wide LVT PMOS against a long nfet_01v8) and holds RELEASE low until VOUT is about 0.1 V above VIN, by which time the keeper conducts.

| Figure (ota bench, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| hold_sink_na, VOUT resting at 0.7 V | 6.0 | 1.6 | 15.2 |
| hold_ramp_sink_na, VOUT at 0.7 V rising at 100 mV/us | 20.8 | 8.1 | 28.1 |
| hold_release_v, 3 mV/us ramp | 1.070 | 1.099 | 1.062 |
| hold_release_fast_v, 100 mV/us ramp | 1.031 | 1.152 | 0.937 |
| hold_after_v, largest HOLD after the release | 0.2 mV | 0.2 mV | 0.5 mV |
| hold_rearm_v, HOLD after VOUT falls to zero | 0.500 | 0.450 | 0.600 |
| ota_supply_na, released | 93.5 | 91.1 | 95.8 |

The first cut's hold, measured the same way with its nfet_01v8 sink copy, gave 13.8, 137 and 114 nA resting and 32, 0.5 and 134 nA on the fast ramp. The resting level is now about a tenth of that at fast_hot, a hundredth at slow_cold and half at tt. The crossings (tt at 0 and 70 C, slow_cold at 70 C and at VIN 0.6 V, fast_hot at 0 C and at VIN 0.45 V) all release between 1.055 and 1.085 V on the slow ramp, stay released and re-arm. The OTA then draws 91 to 96 nA, and ten mismatch samples at tt give 86 to 99 nA and releases between 1.043 and 1.108 V.

## Failures met

**Static release branch.** The first cut pulled RELEASE down with a 0.5/20 nfet_01v8 whose gate sat on VIN, so the copy of the tail ran into it after the release: 143 nA from VOUT at fast_hot (ota bench, schematic). The pull-down is now gated by HOLD, and the power-up state comes from the reset below.

**Latch came up released.** In the whole circuit (function bench, tt, schematic) the first HOLD-gated pull-down made a latch whose power-up state followed the parasitics: RELEASE floated to 0.29 V while VIN ramped and the output stalled at 0.67 V. The same happened on the ota bench at slow_cold once VOUT was made to rise together with VIN: RELEASE coupled up to 0.27 V, HOLD stayed at 0.013 V because its inverter had to charge 0.7 pF of switch gate, and GATE followed VOUT with the sink copy at 10 to 90 uA (ota bench, slow_cold, schematic). The reset against VOUT and a hold inverter that drives only small gates fixed it. The switches get their own driver, which is gated through the level shift to VOUT: taking its PMOS gate from RELEASE left DRIVE below VIN until about 7 us at slow_cold, because RELEASE itself had coupled up (ota bench, schematic).

**Release on a fast ramp.** A release sense that compared the tail's share with a copy of the inp side let go at VOUT 0.80 V on the 60 mV/us ramp at tt, and a copy of the mirror current as the pull-down let go at 0.90 V with FB 67 mV below VREF (ota bench, schematic). The pair's gate capacitance lifts FB through the divider's 2.7 MOhm by about 0.2 V at 60 mV/us, and the mirror node charges slowly. The keeper now comes from the bias, so on a fast ramp the release waits for the tail. Keeper mirror devices of 2/8 took about 8 us to charge KEEP and released early on a 120 mV/us ramp at tt and slow_cold (exploration deck, schematic), so they are 1/4.

**Release threshold at the target.** With a 12/20 sense and a keeper copied through a 2/5 device, the sense barely exceeded the keeper at FB = VREF: the hold let go only at 1.17 V and the operating point came up held (ota bench, tt, schematic). A 3/20 sense follows FB more steeply and the keeper copy is now 1.8/20. Moving the bias diode from 4/4 to 8/8 shifted the keeper from 8 to 12 nA, because the kit's narrow LVT PMOS does not scale with W/L, so the keeper was re-sized against the sense in a deck that ramps FB slowly at fixed VOUT.

**Wider hold switches.** Two 80/1 switches doubled the load on DRIVE, and at slow_cold the held sink current at VOUT 0.65 V on the power-up ramp rose to 173 nA (ota bench, schematic). They are two 40/1.

## Open

The keeper mirror of 1/4 devices sets most of the threshold's mismatch, about 12% of the keeper current. One of ten samples at tt settled, in an operating point, on the latch's balance point with HOLD half engaged (see ota-operating-points.md), although it released at 1.107 V in the transient.
