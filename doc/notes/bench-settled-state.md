# Settled state of the steady-state benches

## Seen

The first `signoff run` of the whole circuit (schematic) gave no value for most refstep and load runs at fast_hot: the output was still moving by 3.9 to 6.2 mV between the last two groups of ten periods before the step. From the written operating point, the output rose to 1.45 V (20 pF, no load) before it came back.

## Cause

The written operating point fixed VOUT, NW4 and the stage voltages but not GATE. The operating-point solve then put GATE near the OTA's balanced output, far below the level at which the sink burns the pump's excess at VIN 0.6 V, so the run began with the sink almost off.

## Fix

The operating point now also sets GATE to 0.6 V and NW4 to 0.6 V, and the load and refstep benches settle for 100 us before their step. In the next run every refstep run at fast_hot measured (at most 0.19% overshoot), and the load bench at fast_hot, VIN 0.5 and 0.6 V gave all its figures. VIN 0.45 V and slow_cold still do not settle, which is a property of the pump and the clock generator, not of the bench.

## Related trap

A run started with uic has its first time point a few picoseconds after zero, and the measurement refused a window starting at zero. The window check now allows 1 ns at either edge of the data.

## Gate level at every corner

The written GATE level was a fit at tt, {0.373 + 0.167 VIN}. The loop settles its gate at
0.494, 0.504 and 0.518 V at slow_cold and at 0.392, 0.403 and 0.420 V at fast_hot (VIN 0.45,
0.5 and 0.6 V, load bench, extracted pump), so slow_cold started 46 mV low and fast_hot up to
56 mV high. At slow_cold, VIN 0.45 V, the output overshot to 1.235 V and took about 85 us before
two groups of ten periods agreed within 1 mV, which set the 100 us before the load and reference
steps.

The operating point now holds GATE at the level of a copy of the sink, 4/2 um lvt as in the pump,
which carries the sink's settled current: 0.43 uA for each volt of pump excess (5 VIN - 1.2 V),
less 0.3 of the load that the bench starts with. The copy follows the corner's threshold and
temperature, and starts the gate within 7 mV of its settled level at the nine points above. The
hold is a behavioural source that conducts only at time zero, so it plays no part in the
transient.

With it, the drift before the step at 60 us was 0.01 to 0.27 mV at tt and slow_cold (load bench,
`signoff sim signoff/wattkin.toml load --samples 0` at each corner, runs /tmp/nl_*). At fast_hot
the first periods still lift the output by about 9 mV, which decays with the loop's slow tail
(note "Slow tail of the loop after a disturbance"), and the drift at 60 us was 1.24 to 1.29 mV.
Doubling the copy's current settled fast_hot by 50 us but left tt and slow_cold at 1.5 to 1.8 mV,
so the copy keeps the settled current and the step comes at 75 us. The load bench runs to
200 us and the reference step to 145 us, where the slowest runs that settle (tt and slow_cold,
VIN 0.45 V) are within 0.3 mV.


## Start-up doubler and request left free

With the turn latches in the clock generator and the OTA's bias from VIN, the CI run of commit
736aa51 gave no figure for the load bench at tt, VIN 0.6 V, and at tt, VIN 0.6 V, mismatch samples
1 and 5: the output was still moving before the step. A copy of the deck that saves the sequencer
(80 us, same corner) showed the operating point putting request high, with the start-up doubler's
nodes near VIN. Phase 1 was driven at once, its window was blocked because turn1 came up cleared,
the level shifter did not toggle until the start-up doubler recovered, and phase 1 stayed up for
20 us while VOUT sagged by 75 mV. The written state now also pins start1 at VIN, start2 and
request_bar at 1.8 VIN, request low and both turns set, which is the generator's state in the dead
time before phase 1 with the clock low. The same deck then settles within 20 us.
