# Divider units and simulation time

## Seen

With the divider drawn as 202 separate res_xhigh_po_0p69 units, the function bench at tt ran for over 10 minutes and was stopped. A 10 us slice took 15.1 s of analysis time against 1.05 s with the divider replaced by two plain resistors, at the same 2,201 time points.

## Cause

Each res_xhigh_po is a behavioural resistor with a tanh and a square root of its own voltages, and ngspice evaluates all 202 at every iteration, about 12 us of CPU each.

## Fix

The schematic merges runs of units in series into one device of the same total length (33 units a device in the top leg, 21 in the fixed bottom leg, one device a trim segment), which LVS merges the same way. The merged heads move the code 4 ratio by about 0.01%; the trim bench gives 0.022% at tt (schematic) against 0.023% with separate units. The function bench now takes about 2 minutes.

## Later

On the whole circuit, with the clock generator's edges and the extracted pump, the ten divider
devices still took about 19% of the run time. A 30 us slice of the load bench at tt, VIN 0.5 V,
took 31.6 s against 25.7 s with those ten replaced by plain resistors, at the same 34,471
iterations, so each device costs about 27 us of CPU at every iteration. Each leg is now one
device of its units in series, five devices in all. The trim bench gives 0.015% at code 4 at the
three corners (schematic), and the heads and the substrate term move the ratio by less than
0.01%. Mismatch keeps its statistics, because the kit scales each device's mismatch with the
square root of its area.
