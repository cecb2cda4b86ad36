# Clock generator power

The clkgen_power row allows 0.5 uW at VIN 0.5 V, tt, for the clock generator, the booster and the drivers, with the charge into the flying capacitors taken out at pin voltage and the charge into the B lines' load counted. The cell drew 0.487 uW on the bench's first stand-in (`signoff sim signoff/wattkin.toml clkgen --corner tt`, run build/clkgen/tt3, schematic). With the B lines loaded as the drawn pump loads them, 120 to 170 fF a line in place of about 64 fF, and the second transfer on the kick, it drew 0.723 uW, and with the longer share of the last section it draws 0.671 uW, so the row is not met (note "The whole circuit does not start at slow_cold: four attempts"). The split and the attempts below belong to the first stand-in.

## Where it goes

Almost all of it is charge drawn from the boost rail, which the doublers deliver at twice its value from VIN. The rail sits at about 0.92 V, so each pF switched on it costs about 0.9 uW. The split below comes from the exploration copy of the bench at tt with a meter in each supply branch (schematic, same sizes as the cell).

| Load on the rail | Power at the rail |
|---|---|
| B1, B2, B1N and B2N with their stand-in loads, after sharing | 0.166 uW |
| coupling of the final PMOS gates | 0.047 uW |
| final NMOS gates and their drivers | 0.028 uW |
| pull-up signals and the clamp kicks | 0.022 uW |
| the rest of the logic | 0.139 uW |

The main doubler delivers 0.40 uW of this and the start-up doubler about 5 nW, while the start-up doubler's own switching costs about 0.05 uW from VIN and the clock pin. The final PMOS's drop under the pump's current is not in power_uw, because the bench takes the pump's charge out at pin voltage.

## Attempts

The first boosted cell fed one rail from a cross-coupled doubler on the phases and from the start-up doubler, and drove B and BN straight from the rail. It drew 1.02 uW at tt (exploration copy of the bench, schematic). The B lines took 0.23 uW of rail power, and the start-up doubler drew 0.19 uW from VIN and the clock pin.

Sharing the charge of B and BN at each edge through a switch, moving the PMOS that rest at VSG = 0 from l 0.35 to l 0.5, and gating the main doubler's transfer with the BN lines brought the cell to 0.56 uW (same bench).

Trimming the cell to what slow_cold and the crossings need gave 0.487 uW: a 12 um final PMOS with a 200 fF coupling capacitor instead of 16 um and 288 fF, a 4 um final NMOS instead of 8 um, one buffer after each window instead of three, a PMOS-only share switch, smaller clamps, transfers and line drivers, and a smaller start-up doubler. Going further, to an 8 um final PMOS or a smaller start-up doubler, broke the start-up at the ss crossing with low passives or at ff, 70 C, VIN 0.45 V (see the note on start-up).

Two changes did not help. Logic PMOS at l 0.35 instead of l 0.5 raised the power from 0.597 to 0.627 uW, because their leakage at VSG = 0 outweighs the smaller gates. Cutting the delay poly by about a third saved 0.001 uW and took the fast_hot margins down to 6.5 ns.

## Away from tt

The row binds at tt only. At ff, 70 C the cell draws 1.96 uW at VIN 0.6 V and 1.38 uW at VIN 0.5 V, where the leakage of the final PMOS at rest and of the logic on the rail dominates (runs build/clkgen/fh3 and ff50).

## Longer share on the drawn pump's load

With the stand-in of the drawn pump, meters in the rail branches (exploration copy of the clkgen bench at tt, schematic) put 437 nA of the 697 nA that the rail delivers into the B line drivers. The logic takes the rest.

| Load on the rail | Current |
|---|---|
| B line drivers | 437 nA |
| gates of the line drivers and share switches | 51 nA |
| kicks of the final PMOS | 51 nA |
| request, hold and drive gates | 49 nA |
| windows and late branches | 36 nA |
| final NMOS gates | 35 nA |
| pull-up signals and clamp kicks | 30 nA |
| the rest | 8 nA |

With 150 um of late-branch poly the share lasted about 4 ns and left 0.26 to 0.28 V between B and BN, because the share PMOS, with its body at the rail, has little drive once both lines near the middle of the rail. A complete share would take about 86 nA off the line drivers, the largest saving that the split offers. The other ways of recycling the B line charge return less than they cost. A stepped edge through tanks at one and two thirds of the rail would save at most about 100 fC a period over a complete share, and its eight switches and their gating would take more than that in gate charge. A tank between the phases saves nothing over a complete share, since at every B edge one line rises while its complement falls and the share already pairs them. The request, hold, drive and window gates, 85 nA, cannot run from VIN, because the LVT logic at VIN 0.45 V and slow_cold is too slow for the period (note "Clock generator start-up from VIN alone"). A 1 um NMOS with its own inverter in parallel with each share PMOS gave only 0.700 uW, since near the middle of the rail the NMOS is as short of drive as the PMOS.

The late-branch poly was therefore taken from 150 to 300 um, so the share lasts about 10 ns. The longer share leaves B low enough to release the hold earlier, and B1N then reaches the rail later, so the hold poly went from 250 to 300 um to keep the fast_hot margin. The line drivers then take 381 nA, and power_uw at tt is 0.671 uW, still not within the specification's 0.5 uW. Most of what remains is at the falling edge of B, where the share stops with about 0.23 V between the lines near 0.4 V.

| Late poly, hold poly | power_uw at tt | b_margin_min_ns at fast_hot |
|---|---|---|
| 150 um, 250 um, before | 0.723 | 5.68 |
| 450 um, 250 um | 0.662 | 0.24 |
| 450 um, 250 um, late NMOS at l 2 | 0.657 | -6.13 |
| 450 um, 310 um | | 4.51 |
| 450 um, 350 um | 0.675 | 7.05 |
| 375 um, 290 um | | 5.13 |
| 300 um, 300 um, kept | 0.671 | 7.11 |

The kept row and the 450 um row with the hold as before come from `signoff sim signoff/wattkin.toml clkgen --corner CORNER` (schematic), the others from the same run decks in the exploration copy. Each 100 um of hold poly costs about 0.013 uW at tt.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| power_uw | 0.671 | 0.650 | 2.23 |
| dead_time_ns | 16.06 | 42.2 | 9.32 |
| b_swing_min_vin | 1.894 | 1.866 | 1.823 |
| b_margin_min_ns | 16.57 | 26.19 | 7.11 |
| vmax_device_v | 0.986 | 0.934 | 1.164 |
| start_us | 13.1 | 38.3 | 11.1 |

These come from `signoff sim signoff/wattkin.toml clkgen --corner tt --out /tmp/pw_share300_tt`, and likewise into /tmp/pw_share300_sc and /tmp/pw_share300_fh (schematic). At slow_cold the bench starts 5 us later than before (33.3 us), and its last period draws 0.650 uW against 0.586 uW before. slow_cold has no power row. The loss bench gives 0.760 uW at tt against 0.798 uW before (`signoff sim signoff/wattkin.toml loss --corner tt --out /tmp/pw_share300_loss`). The function bench at slow_cold with 1 uA gives 1.1989 V, settled after 187 us against 154 us before, and VIN 0.40 V there still does not start, as before (`signoff sim signoff/wattkin.toml function --corner slow_cold --out /tmp/pw_share300_function_sc`, after `make -s gds`). The change saves 0.052 uW and keeps these rows, so it is kept. The startup bench and the crossings were not run again with it.
