# wk_divider trim switch size

## Seen
With nfet_01v8 4/0.5 switches, benches/trim.sp gave a code 0 to 1 step of 0.933% at tt against 0.947% for ideal switches, and a code 4 ratio error of 0.037% (schematic).

## Cause
The switch's on-resistance was about 850 Ohm at tt (970 Ohm at slow_cold), which is 1.4% of a 60.6 kOhm unit, and it stays in series with the shorted segment.

## Fix
The switches are nfet_01v8 10/0.15, which have 156 Ohm at VGS 1.14 V, slow_cold (0.26% of a unit) and leak about 1 pA at fast_hot. The steps are now 0.945% to 1.067% at every corner, and the code 4 ratio error of 0.023% comes from the substrate voltage coefficient of res_xhigh_po.
