# Clock generator and booster

wk_clkgen makes the two pump phases P1 and P2 at VIN swing and four boosted lines at about twice VIN, all from VIN alone. It contains a boost rail, the logic that orders the edges, the phase drivers and the line drivers. Every figure below comes from the schematic, on the clkgen bench.

## Operation

The boost rail (`rail`, about 1.9 VIN) is fed by two doublers. A small cross-coupled doubler on the clock pin and its complement starts the rail from VIN, since every gate in it sees only VIN. Once the phases swing, a doubler on P1 and P2 (54 um MIM capacitors) carries the load. Its clamps get their gates kicked from the other phase's pull-up signal, so they have most of a rail swing of drive, and its transfer PMOS conduct only inside their own B window, with B1N or B2N on the gate. A second, 0.42 um transfer on each flying node has the phase's kick node on its gate, so it conducts whenever the final PMOS holds the phase up. It lifts the rail during start-up, before any B window opens.

The clock enters the rail domain through a level shifter whose pull-up is sourced from the start-up doubler's node start2, so it works while the rail is still low. All logic runs on the rail.

Each phase is requested by the clock and released only once the other phase's final NMOS gate is high, through about 150 um of poly, which sets the dead time. The final NMOS gate swings the whole rail. The final PMOS gate is a coupled node that rests at VIN and is kicked more than half of VIN below ground while its phase is high. The final NMOS turns on only after the coupled node is back at VIN.

A B window opens once a sense NMOS with the phase on its gate has discharged its node through poly, so B rises after the phase has risen. The window closes with the clock request, and the phase is held up until its B line has fallen, again through poly. At each edge B and BN first share their charge through a PMOS for about 10 ns, then the drivers finish the edge. The share halves what the rail delivers to the lines.

## Ports

| Port | Use |
|---|---|
| CLK | 1 MHz clock at VIN swing; about 1.1 pF of input load, most of it the start-up doubler's capacitor |
| P1, P2 | pump phases at VIN swing |
| B1, B2 | 0 to the rail, high only inside their phase |
| B1N, B2N | complements of B1 and B2, rest at the rail |
| VIN, VSS | supply and ground |

## Timing at tt

At tt, with VIN 0.49 V at the pin. Edges, widths and margins are the bench's figures (build/clkgen/tt3). The delays from CLK and between 50% crossings come from the same schematic and stand-in with its waveforms kept. The pump's bench sources can copy these.

| Interval | Time |
|---|---|
| CLK rise to P2 fall | 37 ns |
| CLK rise to P1 rise | 52 ns |
| dead time, P2 fall to P1 rise | 15.4 ns |
| P1 rise and fall, 10 to 90% | 0.9 ns and 1.2 ns |
| P1 rise to B1 rise | 41 ns |
| P1 at 90% to B1 at 10% | 36 ns |
| P1 at 90% to B1N at 90%, falling | 36 ns |
| B1 rise and fall, 10 to 90% | 7.6 ns and 6.2 ns |
| B1N fall and rise, 10 to 90% | 6.0 ns and 7.7 ns |
| B1 high, 10% to 10% | 427 ns |
| CLK fall to B1 fall | 14 ns |
| B1 at 10% to P1 leaving 90% | 19 ns |
| B1N back at 90% to P1 leaving 90% | 18 ns |
| CLK fall to P1 fall | 36 ns |

Each B edge is two steps: about 5 ns of sharing that takes B and BN to about half the rail, then 3 to 4 ns of drive to the rail or to ground. Phase 2 and B2 are the same, half a period later.

## Figures at the corners

From `signoff sim signoff/wattkin.toml clkgen` at each corner (runs build/clkgen/tt3, sc3, fh3, ff45b and ss60b). The crossing of ss with low passives has no corner of its own, so the slow_cold run deck was run by hand with the kit's low resistor and capacitor files (build/clkgen/ss_cap_low).

| Figure | tt | slow_cold | fast_hot | ff, 70 C, 0.45 V | ss, 0 C, 0.6 V | ss, 0 C, 0.45 V, low passives |
|---|---|---|---|---|---|---|
| b_swing_min_vin | 1.93 | 1.91 | 1.85 | 1.83 | 1.93 | 1.90 |
| dead_time_ns | 15.4 | 36.5 | 8.95 | 13.6 | 16.1 | 31.1 |
| b_margin_min_ns | 17.7 | 13.4 | 9.5 | 14.0 | 15.1 | 12.6 |
| p1_rise_ns, p1_fall_ns | 0.9, 1.2 | 6.9, 5.3 | 0.7, 0.8 | 1.6, 1.8 | 0.7, 0.8 | 5.4, 4.9 |
| down_gate_vin | 1.77 | 1.75 | 1.68 | 1.69 | 1.77 | 1.70 |
| power_uw | 0.487 | 0.369 | 1.96 | 1.14 | 0.71 | 0.37 |
| start_us | 13.1 | 23.4 | 11.1 | 21.1 | 13.1 | 22.5 |
| vmax_device_v | 0.99 | 0.94 | 1.15 | 0.88 | 1.21 | 0.94 |

down_gate_vin is the lowest level of the final NMOS gate over the low time of its phase, over VIN. start_us is the first B1 pulse above 1.5 VIN, counted from the start of the 10 us ramp of VIN. vmax_device_v bounds the largest voltage across a device over the whole run.

At tt the typical process also holds at 0 C and 70 C: b_swing_min_vin 1.93 and 1.91, dead time 15.7 and 15.1 ns, margins 18.3 and 16.9 ns, 0.47 and 0.60 uW.

## Limits of the design

The power row is met with about 3% to spare at tt. At ff, 70 C the block draws 1.96 uW at VIN 0.6 V and 1.38 uW at VIN 0.5 V, mostly leakage of the final PMOS, which rests at VSG = 0, and of the logic on the rail. The efficiency of the whole circuit at fast_hot carries that loss.

The clock generator needs up to 13.5 us after VIN has reached its level before the B lines swing (slow_cold and the low-passive crossing), which the pump's start-up time must absorb.

The figures above were taken with the bench's first stand-in, which loaded each B line with about 64 fF and held the flying capacitors through 100 kOhm at all times. The bench now loads the B lines as the drawn pump does and holds the flying capacitors only inside a window. Its figures at tt, slow_cold and fast_hot, and the power row that it no longer meets, are in the note "The whole circuit does not start at slow_cold: four attempts".

## Layout

The MIM capacitors add up to about 8000 um2, most of it the two 5.9 pF capacitors of the main doubler. The NMOS with their body at VIN (nstart, nclamp, nkeep_clamp) sit in a p-well at VIN inside a deep n-well, which is tied to the rail. Their junctions to the deep n-well are not in the schematic. The MIM capacitors have their top plate on the floating node: start1, start2, fly1, fly2, clamp_gate1, clamp_gate2, up_gate1, up_gate2 and the rail. The bottom-plate parasitic of the MIM capacitors is not in the kit's model, so it is not in these figures.
