# Time step and tolerances of the whole-circuit benches

The clock generator's edges take almost all of the cpu time of a whole-circuit run (about 1.1 s
a simulated microsecond at reltol 1e-3, one thread). Two ways to go faster were tried and dropped:

| change | cpu | result |
|---|---|---|
| maximum step 10 ns in place of 5 ns | -16% | function bench at fast_hot from power-up: at 85 us the rail ran away to 12.8 V and the output fell to zero; with 5 ns the same deck regulates at 1.20 V |
| trtol 30 in place of 7 | -29% | load bench at tt, VIN 0.6 V: the pump stopped after the load step and the output fell to zero; with the default the same deck gives 1.197 V and 8.4 mV p-p |

The larger step was tried once more with the clamp diodes in place, on copies of the load bench's
run folders (extracted pump, maximum step given as the fourth argument of tran, one thread each, six
runs at once):

| maximum step | tt, VIN 0.5 V | slow_cold, VIN 0.45 V | fast_hot, VIN 0.6 V |
|---|---|---|---|
| 5 ns (the bench) | about 240 s, runs through | runs through | runs through |
| 10 ns | 199 s, runs through | timestep too small at 207 us, in a clamp diode | 221 s, runs through |
| 20 ns | timestep too small at 124 us, in the clock generator | timestep too small at 164 us | 185 s, runs through |

So the step stays at 5 ns.

Both of the first two are numerical failures, not circuit ones: the same decks at the default settings run
through. The 10 ns run shows the signature of the flung poly ends of the note "Newton steps that
fling a poly resistor's end" (a rail at 12.8 V); the trtol run was not dumped. With the clamp
diodes in the clock generator the fast_hot function deck at 10 ns steps runs through 200 us and
settles at 1.198 V, but that is one deck, so the benches keep the 5 ns step and the default trtol,
and the run times were cut instead. The load bench first ran 240 us (load step at 100 us), the
reference step 170 us (step at 100 us) and the function bench 300 us, in place of 300, 220 and
400 us. Since the written state starts the sink's gate at its settled level at every corner (note
"Settled state of the steady-state benches"), the load bench runs 200 us with its step at 75 us
and the reference step 145 us with its step at 75 us. The startup bench runs 250 us and the
function bench keeps 300 us, because slow_cold settles only after about 255 us from power-up.

**CI time since the whole circuit starts at every corner.** With the kick transfer in the clock
generator and the smaller OTA mirror, the `.ci/run` of commit be115cb on a clean clone took
2163 s on 8 cores (1988 s of it in the wattkin spec runs), against 1615 s before and the
30 minute aim, in 237 cpu minutes. Two changes brought it down. The divider's ten poly devices
became five (note "Divider units and simulation time"), which takes about 9% off every
whole-circuit run. The written state now starts the sink's gate at its settled level, so the load
and reference steps come at 75 us in place of 100 us, the load bench stops at 200 us in place of
240 us and the startup bench at 250 us in place of 300 us. The `.ci/run` of commit 48f60cd on a
clean clone took 1525 s on 8 cores, 1401 s of it in the wattkin spec runs.

With the behavioural model's bench and its planted fault added, the `.ci/run` of commit 5e2efbe
took 2087 s: the peak bench ran two 150 us points as the spec's last job, and the faults stage
waited 391 s on the model bench's five decks run one after another. The model bench now runs
its independent decks side by side (one thread each) and the peak bench takes the map's single
best point. The `.ci/run` of commit a300d09 on a clean clone took 1669 s on 8 cores (1438 s of
spec runs, 189 s of faults).


**Tolerances probed again at trtol 3.** After commit 2aabed0 the load bench's deck at tt, VIN
0.5 V (extracted pump with the schematic blocks) was cut to its first 40 us and run alone with each change below (one thread, `rusage all`,
six runs at once on 8 cores). The whole-circuit benches need about 320 time points a simulated
microsecond, of which half are the clock generator's edges and half the 5 ns maximum step between
them, at 4.4 Newton iterations a point and 0.85 ms an iteration, almost all in the device models.

| change against the bench (reltol 1e-3, nodedamping, trtol 3, KLU, 5 ns) | cpu | time points | rejected |
|---|---|---|---|
| none | 58.2 s | 15792 | 3074 |
| trtol 7 | 42.3 s | 11008 | 1072 |
| trtol 5 | 53.1 s | 12782 | 1938 |
| trtol 4 | 57.6 s | 13757 | 2355 |
| reltol 2e-3 | 38.3 s | 11515 | 1291 |
| gear integration at trtol 7 | 61.7 s | 16294 | 3148 |
| sparse solver in place of KLU | 73.5 s | 15769 | 3070 |
| without nodedamping | 67.6 s | 15820 | 3095 |
| abstol 1e-11 | 52.8 s | 15820 | 3095 |
| vntol 1e-5 | 60.0 s | 15689 | 3002 |
| abstol 1e-11 and vntol 1e-5 | 57.3 s | 15813 | 3071 |
| maximum step 10 ns | 48.8 s | 13137 | 3321 |
| maximum step 20 ns | 42.1 s | 11667 | 3284 |

Only looser tolerances pay: trtol above 3 and reltol above 1e-3 are what let the turn latches
flip (note "Turn latches flipped by the time step"), and the 10 ns step, run in whole on copies of
eight run folders of `signoff sim` (load, reference step, function and ramp at tt, slow_cold and
fast_hot), stopped the 300 us ramp at slow_cold with "Timestep too small" at 416 us on
clamp_gate1 of the clock generator, as the clamps did before. The run lengths are what the
settling checks need: the load step's tail at tt has a time constant of about 30 us, so the three
groups of ten periods agree within 0.5 mV about 110 us after the step, and at fast_hot, VIN
0.45 V, with 0.11 uA of shunt left, the loop rings slowly and runs to the bench's end at 225 us
after the step. So the benches stay as they are and the CI time stays on signoff/pending (ci_time).
