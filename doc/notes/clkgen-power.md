# Clock generator power

The clkgen_power row allows 0.5 uW at VIN 0.5 V, tt, for the clock generator, the booster and the drivers, with the charge into the flying capacitors taken out at pin voltage and the charge into the B lines' load counted. The cell drew 0.487 uW on the bench's first stand-in (`signoff sim signoff/wattkin.toml clkgen --corner tt`, run build/clkgen/tt3, schematic). With the B lines loaded as the drawn pump loads them, 120 to 170 fF a line in place of about 64 fF, and the second transfer on the kick, it draws 0.723 uW, so the row is not met (note "The whole circuit does not start at slow_cold: four attempts"). The split and the attempts below belong to the first stand-in.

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
