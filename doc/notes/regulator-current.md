# Current the regulator takes from VOUT

**Seen.** The OTA's supply now stays within its 100 nA (ota bench: 93.5 nA at tt, 91.1 nA at
slow_cold, 95.8 nA at fast_hot, schematic), but with the divider (trim bench: 100.0, 87.0 and
117.7 nA) the regulator takes 0.194, 0.178 and 0.214 uA from VOUT, against the 0.20 uA that the
budget of the pump's headroom assumes.

**Cause.** The divider is 12 MOhm of res_xhigh_po, and at res low (fast_hot) its current rises by
18%. The OTA has no static branch left after the hold releases.

**Attempt.** Divider units twice as long (24 MOhm, 50 nA at tt) bring the regulator to about
0.155 uA at fast_hot and let the load step at fast_hot, VIN 0.45 V, settle, but the pair's gates
couple FB to VOUT, and with twice the resistance that coupling gives the startup at slow_cold a
slow tail (startup_settle 177 us against 150 us; note "Output dip at the hold release, slow_cold
startup"). A 3.3 pF capacitor from FB to ground removes the tail and lets the startup overshoot
pass 10%. The divider stays at 12 MOhm.

**Fix.** The OTA's bias current is drawn from VIN through a native split, and only the split's tenth, about 5 nA, and the 40 nA tail come from VOUT (notes "IBIAS pin headroom with the bias fed from VIN" and "Early release with a 5 nA bias node"). The ota bench gives 44.9, 44.1 and 44.9 nA at tt, slow_cold and fast_hot (schematic), so the regulator takes about 0.163 uA from VOUT at fast_hot. With the poly's temperature coefficient applied to the divider in a copy of the cells, the same figure is 0.176 uA at fast_hot (doc/crossings.md, section "Poly temperature coefficient"), within the 0.20 uA budget.
