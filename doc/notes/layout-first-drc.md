# First DRC of the drawn core

## Seen

The first `signoff run signoff/wk_pump.toml --only drc,lvs -v` on the drawing reported psdm.1 at the centre of each p-well window, m2.2 and m3.2 in KLayout's deck with met2.2 and met3.2 in Magic's rules at the keeper crossings and at the GN via stacks, and then m4.2 and met4.2 at the decoupling tabs.

## Cause

The two p-taps of a stage sit 0.6 um apart, one each side of the centre line, and their psdm left a gap of 0.35 um where 0.38 um is required. Where a 0.3 um wire turned into a wider via pad beside a parallel part of the same net, the step left a notch narrower than the spacing rule, and both decks report a notch as a spacing error. The two GP crossings of a stage ran 0.7 um apart, so a 0.52 um met3 pad on one came 0.19 um from the other.

## Fix

One psdm bar spans both taps of a window. A wire that joins a pad now has the pad's width or ends at its centre, and pads at the ends of a stack are 0.4 um wide (0.52 um only on a layer that just joins two cuts and has no wire to give it area). The GP crossings are 1.7 um apart (1.2 um in stage 4), which also lowers their coupling to 1.3 fF. Both decks have reported no violation since.
