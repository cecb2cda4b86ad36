# IBIAS pin headroom with the bias fed from VIN

## Seen

The OTA's bias current was moved from VOUT to VIN, so that the pump no longer pays for the 50 nA that the host sinks out of IBIAS. The first circuit tried was a wide pfet_01v8_lvt diode at VIN carrying the pin current. In an exploration deck (schematic, each diode sunk by an ideal 50 nA, VIN 0.45 V) its VSG was far too large at slow_cold and far too small at fast_hot:

| Diode | slow_cold | tt | fast_hot |
|---|---|---|---|
| 8/8 | 0.583 V | 0.448 V | 0.285 V |
| 20/1 | 0.416 V | 0.274 V | 0.105 V |
| 40/1 | 0.387 V | 0.243 V | 0.075 V |
| 40/1, n-well on its drain | 0.295 V | 0.188 V | 0.061 V |
| 40/0.35 | 0.239 V | 0.090 V | 0.004 V |

With the 40/1 the pin sits at 0.063 V at slow_cold, where the host's nfet_01v8 1/4 mirror carries about 42 nA of its 50 nA. At fast_hot the same diode has only 0.075 V across it, about 2.5 U_T, so a copy with a larger VSD carries more than its ratio gives.

## Cause

The LVT PMOS's VSG at a fixed current moves by about 0.3 V between ss, 0 C and ff, 70 C. The pin must stay at least 0.15 V above VSS for the host's sink and at least 0.1 V below VIN for the diode to be copied. At VIN 0.45 V that window is 0.2 V wide, so no single diode size fits both corners.

## Fix

The pin current is shared at a common source by ten equal nfet_05v0_nvt units of 1/20 um. Nine have their drains on VIN, and the tenth has its drain on the bias diode at VOUT. Once the hold has released, every gate is on VIN (note "Early release with a 5 nA bias node"). The native device's VGS moves much less over the corners than the LVT PMOS's, and with the drains on VIN the VDS of each unit equals its VGS: 0.226 V at slow_cold and 0.127 V at fast_hot, VIN 0.45 V. The split needs no mirror at VIN, and its ratio does not depend on the VSD of a diode. The ota bench (schematic) prints the pin voltage and the sink current at VOUT 1.14 V, and the current drawn from VIN with VOUT at 1.2 V:

| Corner, VIN | Pin | Host sink | Drawn from VIN |
|---|---|---|---|
| slow_cold, 0.45 V | 0.224 V | 47.98 nA | 43.16 nA |
| slow_cold, 0.6 V | 0.347 V | 48.74 nA | 43.86 nA |
| tt, 0.45 V | 0.267 V | 48.53 nA | 43.64 nA |
| tt, 0.5 V | 0.308 V | 48.77 nA | 43.86 nA |
| fast_hot, 0.45 V | 0.323 V | 49.16 nA | 44.17 nA |
| fast_hot, 0.6 V | 0.447 V | 49.76 nA | 44.74 nA |

The host's sink carried 49.8 nA at slow_cold when the pin sat on the former diode at VOUT (0.557 V). The remaining 4% is the sink's own output conductance.

Two sizes failed on the way. A 9/20 unit beside a 1/20 split gave the split a fifteenth of the pin current, not a tenth (3.1 nA at tt), because the native model raises the threshold of narrow devices, so the units are equal. Single narrow LVT diodes at VOUT (0.8/8, 1/10, 1.6/16 and 2/20) carrying 5 nA gave the 6.4/8 tail only 25 to 30 nA at slow_cold, and eight 6.4/8 in series gave 31 nA. Two 3/20 in series give 41.4, 40.8 and 40.9 nA at slow_cold, tt and fast_hot, against 41.0, 41.2 and 41.5 nA from the former 8/8 diode at 50 nA, and the keeper copy keeps its 6.3 to 6.7 nA (exploration deck, schematic, VOUT 1.2 V).
