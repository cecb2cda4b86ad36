# False operating points around wk_ota

## Feed resistor of res_xhigh_po

**Seen.** With the replica's 1.2 MOhm feed made of res_xhigh_po between the feed switch and OUT, two of nine points of the gain sweep at tt, 70 C had OUT at 2.139 V (ota bench, schematic). With the resistor moved to the VIN side of the switch, the operating point at fast_hot, VIN 0.45 V had the node between resistor and switch at -3.3e7 V and OUT at -0.75 V.

**Cause.** The kit's res_xhigh_po body is a behavioural resistor whose value depends on the voltage across it and to its substrate. Once the feed switch is off, the node on that side carries no current, and the solver finds solutions far outside the supplies.

**Fix.** The feed is res_high_po_0p35, l = 1200 (1.2 MOhm at tt), whose model is linear. No run since has shown such a point.

## Latch balance point

**Seen.** In sample 2 of ten mismatch samples at tt (ota bench, schematic) the first operating point had RELEASE at 0.40 V and HOLD at 0.39 V, with the replica switches on. ota_gain_db read 95 dB, and 7.7 dB with a weak pull-down on HOLD, although the transient released at 1.107 V and behaved like the other samples.

**Cause.** The sample's keeper mirror (1/4 devices) carried 31% more than its copy, so the keeper matched the sense at the servo's reference, and the solver settled on the latch's balance point.

**Fix.** The bench pulls HOLD low through 10 kOhm while the servo is on, which leaves the released state as the only solution. A settled-state bench of the whole circuit needs the same: its written operating point should set the hold released (HOLD and DRIVE at 0 V, HOLDOUT at VOUT, RELEASE near 0.9 V).
