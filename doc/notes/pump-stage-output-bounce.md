# Pump stage outputs move while their switches are open

## Seen

With no capacitance on V1, V2 and V3 beyond the devices on them, the pump bench on the schematic at VIN 0.45 V, open output with 1.2 uA, gave nmos_off_v = 0.10 V at slow_cold and 0.084 V at ss with cap low (0 C), and pmos_off_v = -0.069 V at fast_hot. The limits of the design are at most 0.05 V and at most -0.1 V. An exploration deck at ff, 70 C, cap low, VIN 0.45 V, VOUT held at 1.309 V showed V1 rising from 0.58 V to 0.81 V between 500 and 540 ns, and the worst off-drives fell within 20 ns of a B edge.

## Cause

A stage output is joined to the flying capacitors only through the switches. In the dead time and before a B edge has turned the next switch fully on, a flying node that the rising phase has just lifted conducts into the stage output through its transfer pfet at VSG near 0, and a node that has just fallen draws from it through its recharge nfet. The stage output then moves by 0.1 to 0.2 V within tens of nanoseconds, while the gates of the off switches are still held at the output's old level. The off pfet of the other branch then sees VSG -0.07 V, and an off nfet of the next stage sees VGS 0.08 V.

## Fix

A 300 fF cap_mim_m3_1 from each of V1, V2 and V3 to VSS. The worst off-drives are now nmos_off_v = 0.034 V and pmos_off_v = -0.134 V over the three corners and both crossings. Capacity at ss is unchanged, and at ff it rose by 0.5% (note "Pump capacity window with boosted switches").
