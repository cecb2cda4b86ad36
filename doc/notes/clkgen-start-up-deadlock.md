# The whole circuit does not start at slow_cold: three attempts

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

**Attempt 4, a second transfer gated by the kick.** A minimum pfet (0.42/0.5) from each flying
node to the rail takes its gate from kick1 or kick2, which is low exactly while the final pmos
holds its phase up, so the doubler lifts the rail in every phase whether or not a B window has
opened. In the dead time kick is at the rail and the pfet is off; it conducts back from the rail
only while the phase rises. In the whole circuit at slow_cold the output now regulates at
1.1988 V (`signoff sim signoff/wattkin.toml function --corner slow_cold --samples 0`, extracted
pump, with the OTA of note "Output dip at the hold release, slow_cold startup"), and 1.198 V at
tt and fast_hot. loss_line at tt is 0.798 uW against 0.85 uW (loss bench), 9 nW more than
before.

**The bench's boost stand-in.** The clock generator bench now loads each B line with four 5.33 um
and each BN line with four 9.85 um MIM squares onto gate nodes, with the wiring and the coupling
between the lines of the extracted pump (62, 49, 53 and 71 fF to ground, 32 to 35 fF between
neighbouring lines), so that each line takes the charge a step that it takes in the loss bench at
tt, within 3%. The stand-in's flying capacitors are held at 2 VIN only while B1 or B2 is up, as
the drawn pump's switches conduct only inside a window; held at all times they loaded a phase
with 18 uA while the rail was low and stopped a start-up that the whole circuit makes. With this
load the bench gives clkgen_power 0.723 uW at tt against the project's 0.5 uW, because the power
now carries the boost charge of the drawn pump's gates. The generator without the kick transfer
still starts in this bench at slow_cold (22.5 us, rail 0.79 V), so the bench does not show the
lock-up of the whole circuit: what the whole circuit adds is the pump's load on the rail and the
slow start of its stages.

**Where it stands.** The kick transfer is kept; function is met at slow_cold. clkgen_power stands
on signoff/pending with the figure of the heavier bench, and the whole loss line, which carries
the same charge, is met.
