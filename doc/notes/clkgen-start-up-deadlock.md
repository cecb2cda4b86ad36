# The whole circuit does not start at slow_cold: four attempts

**Seen.** The function bench at slow_cold (ss, 0 C, res and cap high, VIN 0.45 V, 1 uA, power-up
into 100 pF; `signoff sim signoff/wattkin.toml function --corner slow_cold --at iload=1u`,
schematic clock generator, extracted pump) leaves VOUT at 0.02 to 0.04 V for 200 to 300 us. The
clock generator's own bench starts at slow_cold and meets all its rows there, but its stand-in for
the pump's boost capacitors (four 50 fF capacitors a line onto 10 fF, about 8 fF each) is lighter
than the drawn pump, whose boost nodes carry 15 to 20 fF each and whose B lines couple 32 fF to
one another.

**Cause.** Until the main doubler runs, the rail comes from the start-up doubler on CLK alone,
whose output resistance is about 1/(f C) = 0.94 MOhm; against the logic, the kick capacitors of
the final pmos and the B lines it settles at 0.58 to 0.70 V, 1.3 to 1.5 VIN. At that rail the LVT
logic at ss, 0 C has gate delays of tens of ns, so the phase sequence (hold, drive, kick, phase,
window sense, window, late branch, B driver) takes most of a half period. The main doubler only
transfers inside a B window, the B windows come late or not at all, and the rail stays where the
start-up doubler holds it.

**Attempt 1, the generator as built (hold on B).** At reltol 1e-3 the B2 window lagged want2 by
half a period: B2 rose as want2 fell and fell as want2 rose again, so the hold (NOR of want2 and
B2) never released, P2 stayed high and the phases stopped after two pulses (dump of every clock
generator node at 39 to 40 us, rail 0.56 to 0.59 V). At reltol 1e-4 the same deck broke out of
the lock at about 190 us. The CI run of the first boosted design gave "output still moving,
1.50 mV" at the end of the function run at slow_cold.

**Attempt 2, the B pull-up gated by the request and the hold on the pull-up's state.** A third
input, want, on the NAND that turns B on, and the hold sensing that NAND's output in place of B,
remove the lock: the hold then depends on the request and one gate. In the clock generator bench
at slow_cold the B lines then never turned on at start-up (B1 at most 0.15 V, rail 0.63 V, "the
measure t_started found nothing"), because want ended before the window and its late branch had
completed; with a hold poly of l 500 the bench started at 31 us, but the whole circuit still sat
at 0.03 V after 400 us. Dropped.

**Attempt 3, the start-up doubler's capacitors from 23 x 23 to 36 x 36 um.** The clock generator
bench at slow_cold then starts at 21 us with the rail at 0.82 V, and the power at tt is 0.496 uW
(limit 0.5). In the whole circuit the rail still stays at 0.62 to 0.70 V for 300 us: the phases
are high for only about 200 ns, with 300 ns of dead time, and B1 turns on in one period out of
two for about 150 ns. The pump starts at about 310 us ("output still moving, 142.71 mV" at the
end of the run). Dropped: no gain at slow_cold for more area and power.

**Attempt 4, a second transfer gated by the kick (kept).** Each flying node gets a second
transfer pfet to the rail, 0.42/0.5 um, with the phase's kick node on its gate (xpfly_kick1,
xpfly_kick2). The kick is the rail-domain copy of the phase: it falls to let the final pmos lift
the phase and rises before the final nmos pulls it down, so the transfer needs no B window. It
conducts back from the rail only while the phase rises, and in the dead time its gate is at the
rail. A probe copy of the function deck (build/probe_clkgen/sc_a4.sp, 100 us) shows the rail at
0.74 to 0.83 V from 25 us and VOUT rising from then on, where the generator as built locks at
26 us with P2 held high. `signoff sim signoff/wattkin.toml function --corner slow_cold --at
iload=1u` then gives 1.198 V, settled after 154 us.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| function.vout_v (1 uA) | 1.198 V | 1.198 V | 1.199 V |
| settle_us | 116 | 154 | 116 |
| clkgen dead_time_ns | 16.17 | 42.14 | 9.29 |
| clkgen b_swing_min_vin | 1.888 | 1.875 | 1.822 |
| clkgen b_margin_min_ns | 12.09 | 9.38 | 5.68 |
| clkgen vmax_device_v | 0.983 | 0.935 | 1.164 |
| clkgen start_us | 13.1 | 33.3 | 11.1 |
| clkgen power_uw | 0.723 | 0.586 | 2.24 |
| loss.loss_uw | 0.798 | | |

The function figures come from `signoff sim signoff/wattkin.toml function --corner CORNER --at
iload=1u`, the clkgen figures from `signoff sim signoff/wattkin.toml clkgen --corner CORNER` on the
bench as changed below, and the loss from `signoff sim signoff/wattkin.toml loss --corner tt`
(0.789 uW before the change). With the OTA of the note "Output dip at the hold release, slow_cold startup" (mirror
0.75/10, Miller 2.2 pF) the function run at slow_cold gives 1.1988 V. On the earlier bench the cell draws 0.493 uW at tt against
0.487 uW before, because the rail settles about 5 mV higher.

**The bench's stand-ins.** The clkgen bench now loads the B lines as the drawn pump does: four
5.33 um squares on each B line onto 10 fF gate nodes, four 9.85 um squares on each BN line onto
16 fF, the top level's 30 fF a line and the extracted pump's wiring (32, 19, 23 and 41 fF to
ground on B1, B2, B1N and B2N, with 32 fF between B1 and B2, 35 fF between B2 and B1N and 32 fF
between B1N and B2N). The gate nodes were set against the loss bench at tt with meters on the
lines: each line then takes 119 to 157 fC at an edge, within 3% of what it takes from the
extracted pump. With 15 and 20 fF on the gate nodes the lines took about 10% more.

With that load and the flying capacitors still held through 100 kOhm at all times, the bench did
not start at slow_cold, neither with the generator as built (P2 held high, as in the whole
circuit) nor with attempt 4: the phases sagged to 0.25 to 0.35 V under the stand-in's 18 uA with
the rail at 0.58 V, and phase 2's hold took about 1 us to fall, so the phases fell half a period
behind the clock ("the measure t_started, t_p1_rise found nothing"). In the whole circuit the
phases swing the full VIN during start-up, because the pump's switches conduct only once B is
up. The stand-in therefore holds each top plate only while B1 or B2 is above VIN, and its hold
follows the cell from 0 V. The bench then starts attempt 4 at 33.3 us. Note that it also starts
the generator as built at 22.5 us, where the whole circuit locks, so the clkgen bench does not
prove start-up, and the function bench at slow_cold remains the test for it.

**Power with the matched load.** The clkgen bench at tt gives 0.723 uW against the 0.5 uW row.
The 0.487 uW recorded before came from the lighter stand-in, about 64 fF a line against 120 to
170 fF. With meters in the clock generator on the loss bench at tt, the B line drivers take
0.395 uA of the 0.66 uA that the rail delivers, and the rest of the rail's load 0.26 uA. The
bench's measure applied to the loss bench gives 0.60 to 0.64 uW, but about 0.08 uW of that
difference is charge that the pump returns through the phases and that the measure credits to
the pump. A wider share switch (4 um) gave 0.697 uW, and with 300 um of late-branch poly as well
0.665 uW (bench at tt), with the fast_hot margin not checked. Neither closes the row, so neither
was kept.

**Where it stands.** Attempt 4 is kept, and function is met at tt, slow_cold and fast_hot.
clkgen_power is not met at tt (0.723 uW against 0.5 uW) once the bench loads the B lines as the
drawn pump does, and it stays on signoff/pending. Closing it needs either less charge on the B
lines (the three couplings of 32 to 35 fF between the lines in the pump's wiring are a quarter of
their load) or a recovery of the B line charge beyond the present share, for example a stepped
edge through a tank capacitor at about half the rail. The loss line, which runs the drawn pump,
is met at 0.798 uW. The crossings were not run again with attempt 4.
