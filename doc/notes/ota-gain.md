# wk_ota DC gain and the pair's drain headroom

## Seen
The first sizing (input pair pfet_01v8_lvt 8/16, mirror nfet_01v8 5/12, one device each) gave a DC gain of 38.1 dB at tt, 40.7 dB at slow_cold and 18.7 dB at fast_hot, with OUT at the sink's gate voltage for 1 uA. These figures come from the schematic, in an exploration deck with the loads of benches/ota.sp.

## Cause
In weak inversion the kit's long devices have a low Early voltage. At 25 nA, nfet_01v8 of L 20 um reaches 10 to 16 V, and pfet_01v8_lvt of L 20 um reaches only 6 V at 0.2 V of VSD, 11 V at 0.25 V and 20 V at 0.35 V. The pair's drain sits at OUT, which the sink sets (0.595 V at fast_hot, 0.674 V at slow_cold), while its source sits one VSG above 0.4 V. The LVT VSG spreads by about 0.29 V from slow_cold to fast_hot, so at fast_hot the pair had 0.09 V of VSD and sat near triode. A higher VSG would help fast_hot but costs the tail's headroom at 1.14 V, slow_cold.

## Fix
Each device is now a series stack of L 20 um devices (three 16/20 for the pair, five 2.5/20 for the mirror), which raises the Early voltage of both. The pair's n-well goes to VOUT, and the body effect lifts the tail by 75 mV at fast_hot but only 25 mV at slow_cold. benches/ota.sp now gives 50.6 dB at tt, 52.0 dB at slow_cold and 43.3 dB at fast_hot, with 0.123 V of tail headroom at slow_cold (schematic).

## Open
fast_hot misses 50 dB by 6.7 dB, since the pair has only about 0.2 V of VSD there. The five-transistor topology cannot close this without a cascode or a different sink gate voltage.
