# The clock generator locks on a slow cell ramp at slow_cold

**Seen.** The whole circuit at slow_cold (extracted pump, schematic blocks), cell ramped from 0 to
0.45 V in 300 us through its 1 kOhm, 1 uA, 100 pF, from zero: VOUT is 0.04 mV at 450 us. From
300 us on the rail sits at 0.57 to 0.59 V, P2 is held at VIN and P1 at 0, want1 stays low, hold1
sits at the rail, and B2 rises and falls once a period. The ramp bench's probe copy that saves every
node of the sequencer (`signoff sim` of a copy of benches/ramp.sp at slow_cold, `--at ramp=300u
--at iload=1u`) shows the order within one period at 440 us:

| Event | Time in the period |
|---|---|
| request rises, want2 starts to fall | 75 ns |
| B2 starts to rise, from a late branch that rose at 850 ns of the period before | 75 ns |
| want2 below half the rail | 200 ns |
| B2 at the rail | 250 ns |
| window2 falls | 250 to 550 ns |
| request falls, want2 rises again | 525 to 600 ns |
| B2 falls | 600 to 750 ns |

hold2 is the NOR of want2 and B2, and the two are never low together, so phase 2 is never released
and phase 1, which waits on phase 2's pull-down, is never driven.

**Cause.** On a step of the cell the rail is up before the sequencer wakes. On a slow ramp the
sequencer wakes while the cell is still rising, with only the start-up doubler on the rail, where the chain
from a B window to its B line takes about half a period at ss, 0 C. B2 then rises just as want2
falls and falls just after want2 rises again. Both phases stop, so neither kick transfer lifts the
rail, and the logic stays slow. This is the lock of the note "The whole circuit does not start at
slow_cold: four attempts" (attempt 1), reached again by a slower cell.

**Fix.** Each phase has a turn latch. turn2 is set once phase 1 has been driven (drive1 high) and
cleared when the clock asks for phase 1 while phase 1 is idle (request high with hold1 high); the
B2 window opens only while turn2 is set. A B2 that rose late in one period therefore cannot rise
again until phase 1 has had its turn, and in the next half period in which the clock asks for
phase 1, hold2 is released by want2 alone. turn1 is the same with the phases exchanged. In steady
state the latch is set half a period before its window is needed and cleared as the window closes
anyway, so the margins hardly move. The same copy of the ramp deck then gives the rail at 0.75 to
0.82 V from 310 us and VOUT at 1.2 V by 425 us.

**The latch lost in passing.** With only gates on its nodes the latch was cleared in passing at
fast_hot, VIN 0.5 V, in one period of twenty: as the clock turns, request_bar falls while hold2
rises, and for a few ns both inputs of turn1's clear conduct. B1 then skipped a window, the pump lost
half a period of charge and VOUT fell 7 mV, enough to spoil the load bench's settled state (a copy
of the load deck that saves the sequencer, 80 us, 5 ns steps). Two rewirings were tried on the same
copy. Cleared with the other phase's pull-down in place of its hold, windows were lost in one period
of three, because the drive that sets the latch rises before the pull-down falls. Set with the
pull-up as well, which never overlaps the pull-down, windows were still lost in one period of two
at tt, VIN 0.6 V, while the same deck at 1 ns steps or with gear integration lost none, and on the
300 us ramp at slow_cold that latch did not clear within the half period, so the lock came back.
The latch as described above, with 18 fF of cap_mim_m3_1 on each turn node, lost no window at tt
(VIN 0.6 V) or fast_hot (0.5 V) in 80 us, and on the 300 us ramp at slow_cold it clears at 280 us
and VOUT passes 1.2 V at 425 us as before.

**Limp at the lowest rail.** With the turn latches, the same run shows a second slow state from
about 280 to 295 us (VIN 0.42 to 0.44 V, rail 0.55 to 0.60 V): phase 2's release takes longer than
the half period, so it falls just after the clock has turned, and phase 1 misses its turn. Nothing
waits in it: phase 2 falls and rises once a period, its kick transfer lifts the rail, and both
phases run from about 295 us on. On the 300 us ramp at slow_cold the pump therefore starts only
near the end of the ramp, at a pin voltage of about 0.44 V.

**Planted fault.** tests/faults/window_without_turn.patch opens both windows without their turn.
On the 300 us ramp at slow_cold the output then stays at 0.06 mV (`signoff sim` of the ramp bench
on a patched copy), while at tt and fast_hot the circuit still starts and settles 90 and 54 us
after the ramp, so the fault is caught at slow_cold.
