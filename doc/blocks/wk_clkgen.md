# Clock generator (wk_clkgen)

wk_clkgen turns the 1 MHz clock at VIN swing into the pump's two non-overlapping phases P1 and P2 at VIN swing, and into four boosted lines that drive the pump's switch gates: B1 and B2, high only inside their phase, and B1N and B2N, their complements. Everything runs from VIN. A boost rail at about 1.9 VIN supplies the logic and the line drivers, and the final drivers of the phases work from VIN with boosted gates.

| Port | Use |
|---|---|
| CLK | 1 MHz clock at VIN swing, about 1.1 pF of input load, most of it the start-up doubler's capacitor |
| P1, P2 | pump phases at VIN swing |
| B1, B2 | 0 to the rail, high only inside their phase |
| B1N, B2N | complements of B1 and B2, resting at the rail |
| VIN, VSS | supply and ground |

## Operation

Two doublers feed the rail. A small cross-coupled doubler on CLK and its complement starts it from VIN, since every gate in it sees only VIN. Once the phases swing, a doubler on P1 and P2 carries the load. Its clamps take their gates from small capacitors kicked by the other phase's pull-up signal, so they have most of a rail swing of drive. Each of its flying nodes has two transfers into the rail: one gated by the phase's BN line, which conducts only inside the B window, and a minimum one gated by the phase's kick node, which conducts whenever the final PMOS holds the phase up and so lifts the rail during start-up before any B window opens (design review, row S3).

The clock enters the rail domain through a level shifter whose pull-up is sourced from the start-up doubler's node start2, so it works while the rail is still low. Each phase is requested by the clock and released only once the other phase's final NMOS gate is high, through 150 um of poly. The dead time thus comes from feedback between the phases, since a dead time made of gate delays spreads by two decades between the corners (design review, row R7). The final NMOS gate swings the whole rail. The final PMOS gate is a coupled node that rests at VIN and is kicked 0.6 to 0.8 VIN below ground while its phase is high. The final PMOS sit in an n-well on the rail, whose reverse bias cuts their leakage at VSG = 0, since at ff, 70 C the low phase's PMOS would otherwise pass about 1.2 uA from VIN to ground (note "Final PMOS leakage at ff, 70 C with high capacitors").

A B window opens once a sense NMOS with the phase on its gate has discharged its node through 250 um of poly, so B rises after the phase. The window closes with the clock request, and the phase is held up until its B line has fallen, through 300 um of poly. At each B edge, B and BN first share their charge through a PMOS for about 10 ns, set by 300 um of poly in the late branch, and the drivers then finish the edge.

A window also needs its phase's turn. turn2 is a latch that is set once phase 1 has been driven (drive1 high) and cleared when the clock asks for phase 1 while phase 1 is idle (request high with hold1 high), and the B2 window opens only while turn2 is set. 18 fF on each turn node holds the latch through the few ns in which the clock's edge and the other phase's release cross. turn1 works the same way with the phases exchanged. In steady state the latch is set half a period before its window is needed and is cleared as the window closes, so it does not move the timing. It matters when the logic is slow: without it, a B2 that rises late in every period, just as want2 falls, holds phase 2 up for good (note "The clock generator locks on a slow cell ramp at slow_cold").

## Sequencer states

Every state below ends by a path that works at the start-up doubler's lowest rail, or by the clock itself. The table is written for phase 2, and phase 1 is the same with the phases and the request's sense exchanged.

| State | Waits for | Exit |
|---|---|---|
| idle, pull-down on | want2: request low and phase 1's pull-down on | the clock's next edge, and the end of phase 1's hold, which is bounded as phase 2's below |
| driven, want2 high | own pull-down off, then the final PMOS on through the kick | a fixed chain of gates |
| window open | turn2 set and the phase sensed high | closes when want2 falls or turn2 is cleared, and never opens if the phase does not rise |
| held, want2 low | B2 low | B2 falls through the window, the late branch and the drivers, a fixed chain. If B2 rose so late that it is still high when the clock asks for phase 2 again, turn2 has been cleared in between (phase 1 was idle), so no B2 window opens in that half period and the hold is released by want2 alone at the next request |
| released, hold2 high | the kick back at the rail (kick_high2), then the final NMOS on | a fixed chain of gates |
| turn2 | set by drive1, cleared by request and hold1 | the clock's edges; the clear's 3 um NMOS bring the turn node down within the half period at the lowest rail, where at 0.42 um the turn stayed set and the sequencer locked on a 1 ms ramp at slow_cold |

The clock reaches the rail domain through the level shifter, whose pull-up is sourced from start2, so it works from VIN alone. The start-up doubler runs on the clock pin whatever the sequencer does, and each phase's kick transfer lifts the rail whenever the phase is driven up, with or without a B window.

At the start-up doubler's lowest rail, about 1.3 VIN at slow_cold, one phase's release can take longer than the half period. It then falls just after the clock has turned, and the other phase misses its turn. Nothing waits in this state. The running phase falls and rises once a period, its kick transfer lifts the rail, and both phases run once the rail passes about 1.5 VIN. On the 300 us ramp at slow_cold this state lasts until the cell is at about 0.44 V.

## Equations

The main doubler's two 5.9 pF flying capacitors each transfer once a period, so the rail is a source of 2 VIN behind 1/(2 f C_FLY), 85 kOhm:

    V_RAIL = 2 VIN - I_RAIL / (2 f C_FLY)

The rail's load at tt is about 0.7 uA, which leaves it about 0.07 V below 2 VIN (0.914 V in the clkgen bench at tt, with 0.49 V at the pin). The B lines swing the whole rail, and the pump's drive budget needs at least 1.8 VIN (design review, row G1), so the rail's load may not exceed 0.4 VIN f C_FLY, 1.06 uA at VIN 0.45 V. Leakage at ff and 70 C is what approaches that bound.

Every coulomb that the rail delivers is drawn twice from VIN, so

    P_RAIL = 2 VIN I_RAIL = 2 VIN V_RAIL f C_SWITCHED

about 0.9 uW for each pF switched on the rail at tt. The B lines are the largest part, 120 to 170 fF a line with the drawn pump's boost capacitors, wiring and coupling. A complete share halves what the rail supplies to a line at each edge.

Two rows bound the timing. clkgen_dead_time is the smaller of the two gaps between the phases, and clkgen_boost_margin the smallest gap between a B edge and the edges of its phase, since a switch boosted outside its phase conducts backward.

## Sizes

| Device | Size | Reason |
|---|---|---|
| clock inverter | pfet_01v8_lvt 4/0.35 um, nfet_01v8_lvt 12/0.5 um | sized for ss, 0 C, where an NMOS with VIN on its gate carries a thousandth of its boosted current |
| start-up doubler capacitors | cap_mim_m3_1 23 x 23 um | |
| start-up doubler switches | nfet_01v8_lvt 8/0.5 um, pfet_01v8_lvt 4/0.35 um | l 0.5 gives the most NMOS current per um at VGS = VIN, and a PMOS at l 0.5 would transfer four times less at ss, stalling the start-up near 0.6 V |
| main doubler capacitors | cap_mim_m3_1 54 x 54 um, 5.9 pF | |
| main doubler clamps | nfet_01v8_lvt 3/0.5 um, gates kicked through 3.2 um squares | |
| main doubler transfers | pfet_01v8_lvt 1/0.5 um on BN, 0.42/0.5 um on the kick | the smallest kick transfer carries the few uA that start-up needs |
| rail capacitor | cap_mim_m3_1 30 x 30 um | |
| final PMOS | four pfet_01v8_lvt 3.5/0.35 um, 14 um in all, n-well on the rail | with the body bias, keeps the phase above 90% of VIN under the pump's load at ss, 0 C with low capacitors |
| final PMOS coupling | cap_mim_m3_1 14 x 14 um | about eight times the PMOS gate, for 1.6 to 1.8 VIN of drive |
| final NMOS | nfet_01v8_lvt 4/0.5 um | with the rail on its gate it pulls the phase down in about 5 ns at ss, 0 C |
| share switch | pfet_01v8_lvt 2/0.5 um | |
| B and BN drivers | pfet_01v8_lvt 1.2/0.5 um, nfet_01v8_lvt 0.7/0.5 um | |
| logic | 0.42 um devices, PMOS at l 0.5, NMOS at l 0.15 | at l 0.35 the PMOS leakage at VSG = 0 outweighs their smaller gates |
| turn latches | an AND-OR-invert and a NOR a phase, logic devices except the clear's two NMOS at 3/0.15 um, cap_mim_m3_1 3 x 3 um on each turn node | the latch only has to settle within half a period. PMOS at l 1 um gave the same boost swing at ff, 70 C, VIN 0.45 V, so they stay at l 0.5. Without the capacitor the latch was lost in passing at fast_hot and at tt, VIN 0.6 V. With 18 fF the clear at 0.42 um took over 400 ns at the lowest rail at slow_cold and the sequencer locked on 1 ms and 3 ms cell ramps; at 3 um it clears there within the half period (note "The turn latch's clear at the lowest rail") |
| delay poly | res_xhigh_po_0p35, 150 um (request), 250 um (window), 300 um (hold), 300 um (late branch) | the poly sets the dead time and the margins at fast_hot |
| clamp diodes | diode_pw2nd_05v5, 0.25 um2, on the six poly ends | keep a node that sees only gates or a PMOS drain within a junction drop of ground during a Newton step |

The clamp diodes are there for the simulator as much as for the silicon. The kit's res_xhigh_po turns its resistance negative above about 1300 V across 150 um, and a Newton step that flings an unclamped poly end that far lands on a branch with a negative resistor, after which the transient runs away (note "Newton steps that fling a poly resistor's end"). On window1_r and window2_r the diodes are also the antenna diodes that a long poly into a gate needs.

The MIM capacitors add up to about 8000 um2, most of it the main doubler. The NMOS with their body at VIN (the start-up doubler, the clamps and their keepers) sit in a p-well at VIN inside a deep n-well tied to the rail. Those junctions and the MIM bottom-plate parasitics are not in the schematic, and the block is not drawn yet.

## Measured

The figures below come from the `.ci/run` of commit 76b9864 on a clean clone, from its `signoff run signoff/wattkin.toml`. The clkgen bench runs the schematic of the clock generator from VIN ramping from 0 over 10 us, at the corner of each column, and measures the last whole period, 59 to 60 us. It loads the B and BN lines as the drawn pump does: the pump's boost capacitors onto their gate nodes, the top level's 30 fF a line, and the extracted pump's wiring to ground and between the lines. Each flying capacitor stand-in is held at 2 VIN through 100 kOhm only while B1 or B2 is up. Ratios to VIN use the VIN at the pin.

| Row or figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| clkgen_boost_swing, smallest B or BN swing over VIN | at least 1.8 | 1.890 | 1.872 | 1.812 |
| clkgen_boost_margin | at least 5 ns | 29.54 ns | 27.20 ns | 16.00 ns |
| clkgen_dead_time | at least 5 ns | 17.06 ns | 43.10 ns | 10.13 ns |
| clkgen_device_voltage, the rail against a final PMOS gate | at most 1.98 V | 1.291 V | 1.165 V | 1.420 V |
| clkgen_power, VIN 0.5 V | at most 0.5 uW | 0.726 uW, not met | | |
| power at the corner's VIN, no row | | | 0.626 uW | 1.88 uW |
| rail | | 0.911 V | 0.803 V | 1.048 V |
| lowest final NMOS gate over VIN | | 1.76 | 1.73 | 1.70 |
| P1 rise and fall, 10 to 90% | | 0.66 ns, 0.90 ns | 1.18 ns, 1.67 ns | 0.53 ns, 0.65 ns |
| B1 rise and fall, 10 to 90% | | 20.1 ns, 15.2 ns | 37.4 ns, 31.6 ns | 13.5 ns, 9.4 ns |
| B1 high | | 406 ns | 313 ns | 449 ns |
| first B1 pulse above 1.5 VIN, from the start of the ramp | | 13.1 us | 41.5 us | 11.1 us |

The tightest margins are the bench's b1n_fall_margin_ns and b2n_fall_margin_ns at fast_hot (16.00 ns); the run of commit 2aabed0, which measured 39 to 40 us with the turn latches' clear at 0.42 um, gave 10.84 ns there for B1N's return to the rail before P1 falls. The planted fault short_hold_poly, the phase 1 hold poly at a tenth of its length, is caught by clkgen_boost_margin (figures in the README's fault list). The planted fault window_without_turn, both B windows opened without their turn, is caught by ramp_output on the whole circuit. The 18 fF on each turn node stays: without it a turn was lost in passing at tt, VIN 0.6 V, even at trtol 3, and its clear's NMOS are 3 um so that it clears within the half period at the lowest rail (note "The turn latch's clear at the lowest rail").

The start-up figure of this bench does not prove that the whole circuit starts. The bench starts the generator without the pump's kick transfer, at 41.5 us at slow_cold since the clear is 3 um (33.5 us before, which is why the bench now runs 60 us), so the function, ramp and startup benches at slow_cold are the test of start-up (datasheet "Wattkin regulated charge pump", section "Whole circuit").

## Not met

- clkgen_power is 0.726 uW at tt against the specification's 0.5 uW (signoff/pending). The bench's B lines carry the drawn pump's boost capacitors, wiring and coupling, 120 to 170 fF a line, and the B line drivers take most of the rail's 0.7 uA. The generator met the row at 0.487 uW on the bench's earlier, lighter stand-in. Three changes were tried, and the longer share is kept (note "Clock generator power", section "Longer share on the drawn pump's load"). The loss line, which carries the same boost charge through the extracted pump, is met at 0.828 uW against 0.85 uW.
- The clkgen bench does not reproduce the pump's load on the rail during start-up (signoff/pending, clkgen_bench_load).
- At VIN 0.40 V and 0.5 uA the whole circuit does not start at slow_cold or fast_hot (signoff/pending, stretch_low_vin). That row is a goal beyond the specification.
- The power at fast_hot, 1.88 uW at VIN 0.6 V, is mostly leakage of the logic on the rail and of the final PMOS, which rest at VSG = 0. No row limits it, and the efficiency at fast_hot and at the crossing ff, high capacitors, 70 C carries it.
