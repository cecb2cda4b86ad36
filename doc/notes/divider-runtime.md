# Divider units and simulation time

## Seen

With the divider drawn as 202 separate res_xhigh_po_0p69 units, the function bench at tt ran for over 10 minutes and was stopped. A 10 us slice took 15.1 s of analysis time against 1.05 s with the divider replaced by two plain resistors, at the same 2,201 time points.

## Cause

Each res_xhigh_po is a behavioural resistor with a tanh and a square root of its own voltages, and ngspice evaluates all 202 at every iteration, about 12 us of CPU each.

## Fix

The schematic merges runs of units in series into one device of the same total length (33 units a device in the top leg, 21 in the fixed bottom leg, one device a trim segment), which LVS merges the same way. The merged heads move the code 4 ratio by about 0.01%; the trim bench gives 0.022% at tt (schematic) against 0.023% with separate units. The function bench now takes about 2 minutes.
