# Turn latches flipped by the time step

**Seen.** In the `.ci/run` of commit ef0fd7f the load bench at tt, VIN 0.6 V, mismatch sample 10
never settled after the load step: the pump skipped half a period at 104, 121, 129 and 143 us and
on to the end at 275 us (input current 8.4 uA in that period against 14.9 uA), VOUT fell about
5 mV each time, and the bench read 4.79 mV between its last groups, so output_load_mismatch and
three budget rows had no figure at that sample. The reference step at fast_hot, 20 pF, 1 uA
stopped with "Timestep too small" at 104.556 us on share_bar1 of the clock generator. Both
repeat exactly when the run folder is run again with signoff's start-up file.

**Cause.** A copy of the sample 10 deck that saves the sequencer shows the skip at 104 us: at
104.0916 us turn1 goes from 1.05 V to 0.11 V and turn1_bar from 0 to 0.90 V in one 3.9 ns time
point, while request_bar and drive2 stay at 0. turn1 is pulled down only by turn1_bar or by
request_bar with hold2, and it carries 18 fF and gates, so no device can move it there: the
transient lands on the latch's other state within a step that the truncation test at the default
trtol of 7 accepts. The B1 window then does not open, which is the skip. The same deck with gear
integration, reltol 5e-4 or trtol 3 keeps the latch and loses no period, as the earlier copies of
the load deck did at 1 ns steps or with gear (note "The clock generator locks on a slow
cell ramp at slow_cold", section "The latch lost in passing"). The 18 fF on each turn node came from that earlier
finding and stays; whether the circuit needs it has not been run again.

**Tried.** The sample 10 deck to 80 us after the load step (130 us in all), one thread, four runs
side by side on this machine:

| options | cpu | periods skipped |
|---|---|---|
| reltol 1e-3, nodedamping (the bench) | 171 s | 3 (104, 121, 129 us) |
| the same with KLU | 142 s | 3 (80, 94, 123 us) |
| the same with trtol 3 | 254 s | none |
| the same with trtol 3 and KLU | 222 s | none |

In an earlier set of eight runs side by side, without nodedamping the deck skipped five periods,
and reltol 5e-4 or gear integration lost none at about the cost of trtol 3. The reference step deck
at fast_hot, 20 pF, 1 uA runs through with reltol 5e-4, trtol 3 or gear (overshoot 0.95%, 0.94%
and 1.01%).

**Fix.** Every whole-circuit bench runs at trtol 3 with the KLU solver, about 30% more cpu than
before. The reference step deck also runs on after the step until three groups of ten periods
agree, from 40 us and at most 100 us after it, since the loaded runs at tt and slow_cold still
moved about 1 mV 55 us after the step.
