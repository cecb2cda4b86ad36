# Slow tail of the loop after a disturbance

## Seen

The load bench spends 100 us before its load step and 140 us after it, because the output
creeps by a few mV for tens of microseconds after every disturbance. At tt, VIN 0.5 V, the drift
between two groups of ten periods falls below 1 mV about 45 us after the start, and about 55 us
at fast_hot and 85 to 90 us at slow_cold. After the load step it takes 80 to 100 us at tt, VIN
0.45 and 0.5 V, and at slow_cold, VIN 0.45 V. These two windows set most of the CI time.

## Cause

The OTA's input pair ties FB to VOUT through about 1.7 pF of gate capacitance, against about
0.2 pF to ground. An AC run of the OTA with the divider at code 4 (output held at the sink's
operating point by the bench's servo, schematic) gives a ratio of FB to VOUT of 0.333 up to
1 kHz, 0.41 at 10 kHz, 0.77 at 100 kHz and 0.91 at 1 MHz at tt. The divider and this capacitance
form a doublet whose zero lies at 1/(8 MOhm x 1.7 pF), about 14 us, and the closed loop keeps a
slow pole near it.

## Attempt

A 39 x 39 um MIM capacitor (about 3.2 pF) from FB to VSS compensates the divider. The same AC
run then gives 0.32 to 0.37 from 1 kHz to 10 MHz at tt, slow_cold and fast_hot, and the load
bench shows FB within 0.3 mV of VOUT/3 throughout. The loop, however, lost the lead that the
fast coupling had given it. On the load bench at tt, VIN 0.45 V (extracted pump), the output
dipped to 1.158 V after the step, rose to 1.204 V and was still moving 1.32 mV at the end of the
run, where the design without the capacitor settles in 0 to 34 us with no overshoot. A smaller
Miller capacitor, to restore the bandwidth, made it ring:

| FB capacitor | Miller capacitor | tt, VIN 0.45 V, after the step | slow_cold, VIN 0.45 V |
|---|---|---|---|
| none | 2.2 pF | settles, no overshoot | settles |
| 3.2 pF | 2.2 pF | peak 1.204 V, still moving 1.32 mV | not run |
| 3.2 pF | 1.0 pF | peak 1.213 V, still moving 1.73 mV | settles in 22 us, one overshoot |
| 3.2 pF | 0.8 pF | peak 1.214 V, still moving 2.95 mV | settles in 21 us, two overshoots |

With the load drawn at VIN 0.45 V the sink carries a fifth of its no-load current, so its
transconductance, and with it the output pole of the loop, is low. The fast coupling of FB is a
lead that this case needs. The capacitor was not kept, and the benches keep their windows.
