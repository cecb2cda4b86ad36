# Settled state of the steady-state benches

## Seen

The first `signoff run` of the whole circuit (schematic) gave no value for most refstep and load runs at fast_hot: the output was still moving by 3.9 to 6.2 mV between the last two groups of ten periods before the step. From the written operating point, the output rose to 1.45 V (20 pF, no load) before it came back.

## Cause

The written operating point fixed VOUT, NW4 and the stage voltages but not GATE. The operating-point solve then put GATE near the OTA's balanced output, far below the level at which the sink burns the pump's excess at VIN 0.6 V, so the run began with the sink almost off.

## Fix

The operating point now also sets GATE to 0.6 V and NW4 to 0.6 V, and the load and refstep benches settle for 100 us before their step. In the next run every refstep run at fast_hot measured (at most 0.19% overshoot), and the load bench at fast_hot, VIN 0.5 and 0.6 V gave all its figures. VIN 0.45 V and slow_cold still do not settle, which is a property of the pump and the clock generator, not of the bench.

## Related trap

A run started with uic has its first time point a few picoseconds after zero, and the measurement refused a window starting at zero. The window check now allows 1 ns at either edge of the data.
