# The turn latch's clear at the lowest rail

**Seen.** The `make startup-cases` run on the cells of commit 2aabed0 (tree of commit cebeb8d):
the 3 ms cell ramp at slow_cold ends with VOUT at 0.016 mV, and the same ramp at ff, 70 C to VIN
0.45 V (ff_hot_low_vin) with VOUT at 16 mV. The run of the cells of commit 2afa214, before the
turn latches got their 18 fF, had started both. Copies of the slow_cold ramp deck that save the
sequencer (cell jumped to 0.30 V and ramped to 0.45 V over 1 ms, which is the 3 ms ramp's rate,
and a plain ramp from 0 to 0.45 V in 1 ms) lock the same way: from a cell of 0.39 V on, the rail
sits at 0.55 to 0.60 V, P1 stays at 0, P2 and B2 rise and fall once a period, turn1 stays set and
turn2 swings between 0.34 and 0.59 V without ever being cleared. The same deck at trtol 7 locks
the same way, so this is the circuit, not the time step. The CI ramp of 300 us passes through
this rail too quickly to show it.

**Cause.** turn2 is cleared by two stacked 0.42 um LVT nmos, gated by request and hold1, while the
latch's pull-up is off. At the start-up doubler's lowest rail, 0.53 V at ss, 0 C, the stack
carries about 10 nA, and 18 fF with the gates takes over 400 ns to come down by half the rail:
the clear condition ends first, the pull-up sets the turn again, and the B2 window keeps opening
late in every period, which is the lock that the turn latch was made to break (note "The clock
generator locks on a slow cell ramp at slow_cold"). The 18 fF came from the flip of the latch in
passing at fast_hot (same note, "The latch lost in passing").

**Tried.** Every run below is the whole circuit, extracted pump with the schematic blocks, on probe copies of `signoff sim` run folders of commit 2aabed0 with the clock generator edited in the copy. The 1 ms copy at slow_cold (cell 0.30 to 0.45 V), and a settled load deck at rest
for 120 us at tt, VIN 0.6 V, mismatch sample 10, where turns had been lost before, and at fast_hot
at VIN 0.5 V (and 0.6 V where marked), trtol 3, 5 ns steps. A lost turn is a period in which a turn
falls other than once or a B line does not rise.

| turn node cap | clear nmos | 1 ms ramp at slow_cold | tt, VIN 0.6 V, sample 10 | fast_hot |
|---|---|---|---|---|
| 18 fF | 0.42 um (commit 2aabed0) | locked, VOUT 0 at 1.1 ms | | none lost in 120 us |
| none | 0.42 um | starts at 780 us, 1.198 V at 1 ms | turn2 lost at 12.58 us | none lost, also at 1 ns steps and at VIN 0.6 V |
| 5.8 fF | 0.84 um | starts, 1.189 V at 1 ms | none lost | |
| 18 fF | 1.5 um | starts, 1.164 V at 1 ms; at a rail of 0.53 V two clears fail before one takes 285 ns | none lost | none lost |
| 18 fF | 3 um | starts, 1.152 V at 1 ms, no clear pending at the lowest rail | none lost | none lost at VIN 0.5 and 0.6 V |

Without the capacitor the turn went low at tt, VIN 0.6 V, with its clear's inputs at rest, as
in the note "Turn latches flipped by the time step", so the capacitor stays.

**Fix.** The two clear nmos of each turn latch are 3 um wide, seven times the former current,
with the 18 fF kept. The 3 ms ramps and the shadow ran again on these cells (doc/crossings.md,
section "Start-up cases").

**The clock generator bench started late.** The clean-clone `.ci/run` of commit 0c5e14c, the
first with the 3 um clear, failed: the clock generator bench at slow_cold, which measured 39 to
40 us, had no B1 pulse by then, so its four rows had no value there and the planted fault
short_hold_poly could not be judged. With the wider clear the bench's generator, which has the
pump's boost load but not its kick transfer, first pulses B1 at 41.3 us in place of 33.5 us (the
clear's gates add load to request, request_bar and the hold lines; no run separated that from the
change in the turns themselves); a copy of the bench run to 100 us gives 43.3 ns
of dead time, 26.8 ns of margin and a swing of 1.874 VIN at 99 to 100 us. The whole circuit's
function, ramp and startup benches at slow_cold were met in that run. The bench now runs to 60 us
and measures 59 to 60 us, and the `.ci/run` of commit 4526a2a was green.
