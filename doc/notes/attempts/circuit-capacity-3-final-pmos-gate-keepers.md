# circuit_capacity, attempt 3: longer final PMOS gate keepers

Row: circuit_capacity (1.13 uA at VIN 0.45 and 0.5 V). Worst point fast_hot, VIN 0.45 V.

Change: on top of attempt 2, the keepers that hold the final PMOS gates off made 4 um long in
place of 1 um, to take less of the gate drive while the phase switches.

Run: `signoff sim signoff/wattkin.toml capacity --corner fast_hot --at vdd=0.45 --samples 0`.

Figure: 1.119 uA, no gain over attempt 2. Not kept.

What is left: the pump's capacitance is bound by pump_capacity on the pump bench (2.094 uA
against 2.1 uA at slow_cold, VIN 0.5 V) and the divider's 100 nA is the specification's. With the
clock generator's own current and its phase offsets removed too, the figure at fast_hot would rise
by at most about 2.3% (note "Pump capacity in the whole circuit").
