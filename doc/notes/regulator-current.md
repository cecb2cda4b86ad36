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

**Status.** Not mended. The pump's headroom row on the extracted core is still met at 1.2 uA
(1.305 V at its slow corner against 1.26 V), which covers the extra 14 nA; the item stands on
signoff/pending as regulator_current.
