# benches/ota.sp run time

## Seen
The first version of the bench ran for more than 10 minutes at tt under signoff and did not finish. The same deck finished in 52 s under plain ngspice.

## Cause
signoff runs ngspice in its HSPICE compatibility mode. In that mode the stacked long devices of wk_ota need dynamic gmin stepping at every point of a DC sweep, and the bench swept 1000 to 2000 points. The res_xhigh_po string of wk_divider, used as the FB source, also made the 40 us start-up transient take about 90 s.

## Fix
The bench finds the operating point with a coarse sweep (0.5 mV steps) and takes the slope from a fine sweep of 100 points (10 uV) around it. FB comes from a Thevenin equivalent of the divider at code 4 (VOUT/3 through 2.667 MOhm), since the divider has its own bench. A run now takes about 4 s of CPU time at every corner.
