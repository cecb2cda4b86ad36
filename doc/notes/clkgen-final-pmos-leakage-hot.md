# Final PMOS leakage at ff, 70 C with high capacitors

**Seen.** The load bench at the crossing ff_caphigh_hot (ff, res and cap high, 70 C), VIN 0.5 V,
gave an efficiency of 17.78% at 1 uA against the specification's 18%, with 6.78 uW of input power
at no load (`signoff sim crossings/crossings.toml load --corner ff_caphigh_hot --at vdd=0.5
--samples 0`, cells of commit 167f4a0, extracted pump with the schematic blocks). Every other row
of the bench held there. The crossings run had taken the pump and loss benches to this crossing but
never the load bench, and the CI corners pair high capacitors with the cold, slow process and
70 C with low capacitors, so the efficiency row had not been measured where the strongest pump
meets the largest leakage.

The first run of the load bench there gave no figure: the loop starts from the written state
with NW4 at 0.5 V, settles with NW4 near 0.58 V, and at the step (75 us) the output was still
moving 1.60 mV between two groups of ten periods. The deck now takes the latest step time from the
parameter step_latest, 75 us unless a corner sets it, and the crossing sets 150 us.

**Cause.** With parallel regulation the cell supplies the pump's full capacity at any load, and
with high capacitors at ff the pump gives 2.104 uA into 1.2 V (pump bench). The loss bench, which
holds the output at 1.2 V with the sink off, gave 1.816 uW of loss above five times VIN times the
output current, against 0.835 uW at tt. A probe copy of the loss deck that averages the current of
each clock generator device over its last 8 us, run at 70, 27 and 0 C with the same process and
passives, gave 1.83, 1.03 and 0.88 uW. From 0 to 70 C the current of each final NMOS rises by
0.62 uA: the final PMOS of the low phase rests at VSG = 0 with VIN across it, and a
pfet_01v8_lvt at l 0.35 um leaks 98 nA/um there (single device, ff section of the kit's library,
70 C, VSD 0.5 V), so the 12 um of each phase pass about 1.2 uA from VIN to ground, about 0.6 uW.
The logic PMOS on the rail add about 0.3 uA of rail current, which the doublers draw twice over
from the cell.

**Fix.** The final PMOS n-wells go to the rail. The reverse body bias, about 0.8 VIN, cuts the
leakage from 98 to 22 nA/um, and also the on-current at ss, 0 C (VSG 0.68 V) to 0.65 of its value.
Done alone, as in the attempt of the note "Pump capacity in the whole circuit", the phase sagged
below 90% of VIN under the pump's load at the crossing ss_caplow_cold. Each phase now has 14 um
(four fingers of 3.5 um), and its coupling capacitor is 14 x 14 um in place of 10 x 10, so the
gate swings further below ground: to -0.35, -0.37 and -0.37 V at slow_cold, tt and fast_hot,
which is 1.6 to 1.8 VIN of drive (probe copies of the clock generator bench's run decks that
measure up_gate1 from 59 to 60 us, schematic). Clock generator bench, schematic, `signoff sim`
at each corner, the variants on copies of the tree with only the clock generator edited:

| Final PMOS | boost margin, ss_caplow_cold | power, tt | power, ff_caphigh_hot | boost swing, ff_hot_low_vin |
|---|---|---|---|---|
| well on VIN, 12 um, 10 x 10 um (before) | 22.06 ns | 0.754 uW | 1.730 uW | 1.7952 |
| well on the rail, 12 um, 12 x 12 um | -332.5 ns | 0.730 uW | 1.395 uW | 1.7967 |
| well on the rail, 16 um, 12 x 12 um | 22.15 ns | 0.734 uW | 1.373 uW | 1.7974 |
| well on the rail, 15 um, 13 x 13 um | 22.04 ns | 0.737 uW | | |
| well on the rail, 14 um, 14 x 14 um (kept) | 22.29 ns | 0.726 uW | 1.390 uW | 1.7973 |

With the kept sizes (the cells of commit 76b9864; extracted pump with the schematic blocks for
every whole-circuit and loss figure) the load bench at ff_caphigh_hot gives 18.62% and 6.48 uW at no load, the loss
bench 1.476 uW there and 0.828 uW at tt, and circuit_capacity at fast_hot, VIN 0.45 V, 1.119 uA
against 1.109 uA before; the ramp bench at slow_cold and fast_hot settles as before (167 and
52 us). The clock generator bench checks the rail against each final PMOS gate among its device
voltages again. The figures of the whole set of rows are in the datasheet and the crossings
document.
