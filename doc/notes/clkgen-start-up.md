# Clock generator start-up from VIN alone

The booster must start with VIN ramping from 0, and every one of its boosted nodes starts at 0. Until the rail is well above VIN, each gate in the block has about VIN of drive, and at ss, 0 C an nfet_01v8_lvt then carries a thousandth of what it carries with the rail on its gate. The failures below were met on the way to the present cell, each at slow_cold or at one of the crossings. The figures come from the schematic, on an exploration copy of the clkgen bench with the same stand-ins and the same 10 us ramp of VIN, run to 20 to 60 us. The last section gives the start-up of the cell as it stands.

## Phase doubler alone does not start

Seen: a first version fed the rail only from a doubler on P1 and P2. At slow_cold the phases swung by a few mV and the rail settled below VIN.

Cause: the final NMOS has the rail on its gate, and with the rail at VIN it carries about 0.4 uA against the 18 uA that the stand-in draws at an edge. The doubler then lifts the rail by the few mV that the phases swing, so the loop gain round the rail, the NMOS and the phase stays under one.

Fix: a small cross-coupled doubler on the clock pin and its complement starts the rail. It needs no boosted gate.

## Long PMOS in the start-up doubler

Seen: with l 0.5 on the pull-up of clock_bar, chosen against leakage at fast_hot, the rail stalled near 0.58 V at slow_cold and the phases never completed their edges within the run. The start-up doubler alone, in the same bench, reached 0.57 V at 30 us with l 0.5 on that pull-up and 0.82 V by 21 us with l 0.35.

Cause: at VSG = VIN, ss, 0 C a pfet_01v8_lvt carries 0.30 uA/um at l 0.35 and 0.08 uA/um at l 0.5, and the pull-up sees only VIN of drive.

Fix: l 0.35 on the pull-up of clock_bar. The transfer PMOS of the start-up doubler and the level shifter's pull-up are at l 0.35 for the same reason. Their leakage at fast_hot is accepted.

## Level shifter sourced from the rail

Seen: with the rail between 0.55 and 0.65 V at slow_cold, request_bar took about 350 ns to rise after CLK fell. Each phase then took a whole period to finish, the other phase got no time, and the doubler on the phases never took over.

Cause: the pull-up has start1 on its gate, which sits at VIN when CLK is low, so its drive is the rail less VIN, about 0.2 V.

Fix: the pull-up is sourced from start2 instead of the rail. start2 is a rail swing above start1 in that half period, so the drive is about VIN however low the rail is.

## Main doubler clamps

Seen: with the flying nodes of the main doubler clamped by a cross-coupled NMOS pair, and then by a PMOS with the other phase's BN line on its gate, the flying nodes sat 0.07 to 0.15 V below VIN at the end of their low phase at slow_cold. The rail settled at 0.66 to 0.74 V, and the B swing at 1.59 to 1.73 VIN.

Cause: the cross-coupled NMOS has only about VIN of gate drive, and the PMOS is weakened by its n-well at the rail, 0.3 V above its source.

Fix: each clamp NMOS takes its gate from a small capacitor kicked by the other phase's pull-up signal, so it has most of a rail swing of drive while its own phase is low. The B swing at slow_cold rose to 1.92 VIN.

## Transfer gated ahead of its flying node

Seen: with the transfer PMOS of the main doubler turned on by the phase's pull-up signal, the ss crossing with low passives stalled near 0.6 V for about 15 us. The transfer carried 90 nA from the rail into the flying node.

Cause: during start-up the phase rises slowly, and the transfer connected the rail to a flying node that had not yet risen above it.

Fix: the transfer has its phase's BN line on its gate, so it conducts only inside the B window, which opens once the phase is sensed high.

## Drivers too slow at a low rail

Seen: with the kick inverter's NMOS at l 0.15, the ss crossing with low passives stalled near 0.6 V with the phases skipping turns. The final PMOS of a phase turned on about 150 ns after its drive signal, and its turn-off took about 450 ns, so the other phase got no time. With the final PMOS at 8 um, the same crossing passed 90% of VIN 73 ns after its 10% point, because the phase drooped under the stand-in's initial current, and B rose before P reached 90% (margin -53 ns).

Cause: at ss, 0 C and 0.6 V of gate drive an nfet_01v8_lvt carries 0.19 uA/um at l 0.15 and 0.96 uA/um at l 0.5. The 8 um PMOS, with about 0.6 V of drive during start-up, carries less than the 18 uA that the stand-in draws at the edge.

Fix: l 0.5 on the kick NMOS, and 12 um of final PMOS.

## False operating point

Seen: at fast_hot the first operating point put the rail at -1.58 V and VIN at -0.15 V, and the run never recovered.

Cause: the res_xhigh_po delay resistors and the floating boosted nodes allow a false operating point (see the tool traps).

Fix: the bench starts the transient with uic, every node at 0 V, which is also the power-up that the bench is meant to show.

## Start-up as it stands

start_us, the first B1 pulse above 1.5 VIN counted from the start of the ramp, is 13.1 us at tt, 23.4 us at slow_cold, 11.1 us at fast_hot, 21.1 us at ff, 70 C, VIN 0.45 V and 22.5 us at ss, 0 C, VIN 0.45 V with low passives (`signoff sim` runs build/clkgen/tt3, sc3, fh3, ff45b and the hand run build/clkgen/ss_cap_low). At ff, 70 C and VIN 0.45 V the start-up doubler fights the leakage of the rail until about 20 us, so that crossing starts later than fast_hot.

These figures come from the bench's first stand-in. With the stand-in of the drawn pump and the second transfer on the kick, start_us is 13.1 us at tt, 33.3 us at slow_cold and 11.1 us at fast_hot. The bench also starts the cell without the second transfer at slow_cold (22.5 us), where the whole circuit does not, so the function bench remains the test of start-up.
