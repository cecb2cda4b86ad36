# Output dip at the hold release, slow_cold startup

**Seen.** Startup bench at slow_cold (VIN step from 0 to 0.45 V into 20 pF, no load;
`signoff sim signoff/wattkin.toml startup --corner slow_cold`, extracted pump): the output reached
1.20 V at 80 us, fell to 1.08 V by 110 us and climbed back slowly, so it re-entered the 2% band
only at 185 us, against the specification's 150 us. At tt and fast_hot the same bench settled in
138 us.

**Cause.** A copy of the startup deck with the OTA's nodes saved (200 us, same corner and cells)
shows MIRROR at 0.01 V until 75 us and at its settled 0.69 V only at about 120 us. The inp side
of the pair conducts only once VOUT is about 1.0 V, and the hold lets go near 1.1 V, so the
mirror gates (twelve 1.5/20 devices) are charged by about 20 nA after the release. On the fast
20 pF ramp FB is lifted above VREF, the OTA pushes GATE from its held 0.31 V to 0.50 V, and while
the mirror is still low it cannot pull GATE down again. The sink takes its settled current while
the pump's stages are still charging, and VOUT sags. Once the mirror is up, VOUT climbs back at the
rate the OTA's current allows into the Miller capacitor (about 0.35 nA/mV at slow_cold, from a DC
run of the OTA alone with GATE held at 0.495 V).

A second, slower tail comes from the divider. The pair's gates couple FB to VOUT, so FB follows
VOUT with a gain of 0.8 above 50 kHz and 1/3 only below about 3 kHz (AC run of the OTA and the
divider, slow_cold). The loop holds FB at VREF within microseconds and VOUT then creeps with the
time constant of the divider's resistance on that coupling.

**Attempts.** Figures are startup_settle at slow_cold, VIN 0.45 V, from `signoff sim
signoff/wattkin.toml startup --corner slow_cold --samples 0` unless the row says "copy", which
is the 200 us deck above (lowest output after the release, and the output at 150 us).

| Change | Figure |
|---|---|
| Miller capacitor 3 to 1.5 pF (copy) | dip to 1.009 V, 1.135 V at 150 us |
| mirror devices 0.75/10, same W/L (copy) | dip to 1.153 V, 1.185 V at 150 us |
| mirror precharged from VIN while held, 0.42/1 pfet gated by HOLDOUT (copy) | MIRROR 0.20 V at the release, dip to 1.091 V |
| precharge and Miller 1.5 pF (copy) | dip to 1.025 V |
| mirror 0.75/10 and divider units twice as long | 181 us |
| mirror 0.75/10 and Miller 1.5 pF | 125 us, overshoot 3.0%, 9.3% at VIN 0.6 V |
| mirror 0.75/10 and Miller 2.2 pF | 130 us, overshoot 2.4%, 8.2% at VIN 0.6 V |
| mirror 0.75/10, Miller 2.2 pF, divider twice as long | 177 us |
| the same with the divider 1.5 times as long | 157 us |
| mirror 0.75/10, Miller 1.5 pF, divider twice as long | 171 us |
| 3.3 pF from FB to ground, divider twice as long | 137 to 157 us, overshoot 11.7 to 13.5% |

The precharge from VIN cannot bring the mirror near its 0.69 V at slow_cold. The capacitor on FB
makes the divider flat (FB within 0.27 to 0.33 of VOUT at every frequency), but the lift of FB on
the fast ramp was what held the first overshoot down, and without it the startup overshoot passes
the specification's 10%.

**Fix.** The mirror devices are 0.75/10, which halves their gate against 1.5/20 at the same W/L,
and the Miller capacitor is 2.2 pF. ota_gain stays at 53.6, 54.1 and 52.1 dB at tt, slow_cold and
fast_hot (ota bench, schematic), and startup_settle falls to 127 us at slow_cold (overshoot 2.9%), 96 us at tt and 97 us at fast_hot. With the clock generator's kick transfer as well (note "The whole circuit does not start at
slow_cold: four attempts") the CI run gives 95, 98 and 94 us at tt, slow_cold and fast_hot.
The divider keeps its 12 MOhm, because every longer divider brought the slow tail back; the cost
is the regulator current at fast_hot (note "Regulator current from VOUT").
