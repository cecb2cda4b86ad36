# Output dip at the hold release, slow_cold startup

**Seen.** Startup bench at slow_cold (VIN step from 0 to 0.45 V into 20 pF, no load;
`signoff sim signoff/wattkin.toml startup --corner slow_cold`, extracted pump): the output reaches
1.20 V at 80 us, falls to 1.08 V by 110 us and climbs back slowly, so it re-enters the 2% band
only at 185 us, against the specification's 150 us. Overshoot (2.1%) and device voltage (1.52 V)
are met. At tt and fast_hot the same bench settles in 138 us.

**Cause, as far as found.** The device-pair dump of the CI run (stress.txt of the startup run at
slow_cold) shows GATE held at 0.31 to 0.32 V until 60 us, stepping to 0.49 V at the release near
80 us, and then staying within 10 mV of 0.494 V, its settled level, while the output sags to
1.08 V and recovers. The clock generator's rail is at 0.65 V until 60 us and 0.79 to 0.80 V
after. So the sink takes its settled current as soon as the hold lets go, before the pump's
stages have caught up with an output that the 20 pF let rise early, and GATE does not follow the
sag. Why the OTA does not lower GATE while FB is 10% low was not established; its own nodes were
not saved in this run.

**Status.** No change tried yet. startup_settle at slow_cold stands on signoff/pending.
