# benches/ota.sp run time

## Seen

The first version of the bench ran for more than 10 minutes at tt under signoff and did not finish, while the same deck finished in 52 s under plain ngspice. Later, the coarse and fine DC sweeps (about 400 points) took 17 s of CPU at tt and 31 s at slow_cold, although the transient took 1.4 s.

## Cause

signoff runs ngspice in its HSPICE compatibility mode. In that mode each point of a DC sweep over the stacked long devices of wk_ota costs about 20 ms and mostly needs dynamic gmin stepping, against 1.4 ms in the default mode with identical results. The res_xhigh_po string of wk_divider also made a 40 us start-up transient take about 90 s in the first version.

## Fix

An ideal servo in the bench sets VREF for 1 uA in the sink copy in one operating point, and the gain comes from a nine-point sweep of 5 uV steps around it with the servo off. The headroom at 1.14 V is a second operating point. The whole bench, with its 273 us transient, now takes 3.2 to 3.7 s of CPU at tt, slow_cold and fast_hot.
