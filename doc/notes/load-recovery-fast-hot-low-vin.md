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
to recharge the 100 pF. GATE settles at 0.23 V. A DC run of the OTA alone at fast_hot with the
sink copy at 0.8 V gives 7 nA in the sink at GATE 0.22 V, so the sink's floor is not the limit,
and the recovery runs at about 50 nA, with the pump's output resistance (about 0.8 MOhm) on the
100 pF as its time constant. The capacity itself is held in
a window: at slow_cold with cap high, VIN 0.5 V, the same pump gives 2.094 uA against its
2.1 uA limit (note "Pump capacity window with boosted switches").

A run of the same deck to 280 us (`signoff sim signoff/wattkin.toml load --corner fast_hot
--at vdd=0.45` with the stop moved, not kept) shows the output passing 1.2 V at 260 us and still
rising, 1.2023 V at 270 us and 1.71 mV between the last two groups of 10 periods, so a longer run
alone gives no settled figure within a CI run: the recovery is a slow loop mode with a time
constant of about 40 us, not only a shortage of charge.

**Attempts.** Each row is the load bench at fast_hot, VIN 0.45 V (`signoff sim
signoff/wattkin.toml load --corner fast_hot --at vdd=0.45 --samples 0`, extracted pump), with the
output at the end of the 240 us run. Where the run printed no loaded figure the output was still
moving by more than the measurement's 1 mV between the last two groups of 10 periods.

| Change | Output at 240 us | Loaded figures |
|---|---|---|
| as built | 1.1925 V | none |
| divider units twice as long, 50 nA | 1.2002 V | none |
| divider twice as long and Miller capacitor 1.5 pF | 1.2032 V, after 1.2063 V at 220 us | none |
| mirror 0.75/10 and divider twice as long | 1.1988 V | none |
| mirror 0.75/10 and Miller 2.2 pF (the OTA as kept) | 1.2001 V, moving 3.13 mV | none |
| the same with the divider twice as long | 1.2021 V | settle 63 us, no overshoot, 3.44 mV/uA |
| the same with the divider 1.5 times as long | not settled | none |
| 3.3 pF from FB to ground, divider twice as long | not settled before the step | none |
| pair devices 9/20, divider twice as long | not run: the ota bench at fast_hot released the hold at 0.70 V | none |

The only variant that settles takes half the divider's current and gives the recovery 60 nA more.
It also lengthens the slow tail after the release at slow_cold, where startup_settle becomes 177 us
(note "Output dip at the hold release, slow_cold startup"), and no capacitor on FB removes that
tail without raising the startup overshoot past 10%.

**Fix.** Two changes close the point. The OTA now draws nine tenths of its bias current from VIN, so the regulator takes about 50 nA less from VOUT and the shunt keeps about 0.11 uA at full load (note "Pump capacity in the whole circuit"). With that current the output dips to 1.150 V after the step and passes 1.2 V again at about 190 us, but the loop then swings slowly and lightly damped, with a period of a few hundred us, so the 200 us bench still ended while it moved. The load bench now runs in 10 us pieces after the step until the output and the sink's gate have both settled, up to 300 us (note "Runs that end once settled"). In the probe run that made this change (`signoff sim signoff/wattkin.toml load --corner fast_hot --at vdd=0.45 --samples 0`, OTA bias from VIN) the run went to 300 us and gave the loaded output at 1.1987 V, 1.50 mV/uA of load regulation, 64 us to settle within 2% and one overshoot, all within their rows. The other load runs end where they did before, between 185 and 200 us.
