# Current the regulator takes from VOUT

**Seen.** The OTA's supply now stays within its 100 nA (ota bench: 93.5 nA at tt, 91.1 nA at
slow_cold, 95.8 nA at fast_hot, schematic), but with the divider (trim bench: 100.0, 87.0 and
117.7 nA) the regulator takes 0.194, 0.178 and 0.214 uA from VOUT, against the 0.20 uA that the
budget of the pump's headroom assumes.

**Cause.** The divider is 12 MOhm of res_xhigh_po, and at res low (fast_hot) its current rises by
18%. The OTA has no static branch left after the hold releases.

**Status.** Not mended. The pump's headroom row on the extracted core is still met at 1.2 uA
(1.305 V at its slow corner against 1.26 V), which covers the extra 14 nA; the item stands on
signoff/pending as regulator_current.
