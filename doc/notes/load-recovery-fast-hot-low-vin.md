# Slow recovery from the load step at fast_hot, VIN 0.45 V

**Seen.** Load bench at fast_hot, VIN 0.45 V (`signoff sim signoff/wattkin.toml load --corner
fast_hot`, extracted pump): after the 0 to 1 uA step at 100 us the output falls to 1.141 V at
120 us and climbs back at about 0.5 mV/us, reaching 1.1925 V at the end of the run (240 us), still
moving 3.7 mV between the last two groups of 10 periods. No loaded figure is printed there. At VIN
0.5 and 0.6 V the same corner settles in 40 and 16 us.

| time | VOUT | GATE | NW4 |
|---|---|---|---|
| 90 us | 1.1987 V | 0.391 V | 0.601 V |
| 120 us | 1.1411 V | 0.302 V | 0.651 V |
| 180 us | 1.1691 V | 0.235 V | 0.784 V |
| 230 us | 1.1925 V | 0.232 V | 0.810 V |

**Cause.** The pump's capacity at 1.2 V at this corner is 1.34 uA (pump bench, extracted), and the
load, the divider (118 nA at res low) and the OTA (96 nA) take 1.21 uA, so at most 0.13 uA is left
to recharge the 100 pF. GATE settles at 0.23 V, where the LVT sink still draws current that the
well multiplies by about 2.7, and the recovery runs at about 50 nA. The capacity itself is held in
a window: at slow_cold with cap high, VIN 0.5 V, the same pump gives 2.094 uA against its
2.1 uA limit (note "Pump capacity window with boosted switches").

A run of the same deck to 280 us (`signoff sim signoff/wattkin.toml load --corner fast_hot
--at vdd=0.45` with the stop moved, not kept) shows the output passing 1.2 V at 260 us and still
rising, 1.2023 V at 270 us and 1.71 mV between the last two groups of 10 periods, so a longer run
alone gives no settled figure within a CI run: the recovery is a slow loop mode with a time
constant of about 40 us, not only a shortage of charge.

**Status.** No change to the circuit was tried yet. The rows output_load, load_regulation, loadstep_settle and
loadstep_overshoots at fast_hot, VIN 0.45 V stand on signoff/pending. The levers are a lower
floor for the sink's current at ff, 70 C (a lower OTA output swing or a higher-threshold sink),
and less standing current in the divider at res low, both of which leave the capacity window as
it is.
