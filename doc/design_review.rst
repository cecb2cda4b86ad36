Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. Their findings, and the cases of a second reading of the plan, are kept here with the test or run that covers each. A row marked pending is on ``signoff/pending`` with its figure. Figures in the R rows come from the reviewers' hand analysis of the plan; figures in the S and F rows come from simulation of the schematic; the D rows come from a reviewer's hand analysis with single-device operating points, and the G rows from a fresh review of the four-phase gate drive, worked by hand and checked with small decks on the kit's models. The H rows come from a third review of the landed design, which ran the whole circuit as a user's board would drive it (slow cell ramps, the pump's capacity with the sink off, the poly's value over temperature). Figures in the Covered by column come from the benches named there: block benches of the schematic, except the pump, and whole-circuit benches with the extracted pump core beside the other blocks' schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The Miller capacitor couples the rising output into GATE while the OTA is still unpowered, so the sink turns on and start-up stalls; a GATE held at VSS instead overshoots by 20 to 33%.
     - high
     - GATE is held on a replica of the sink's turn-on voltage through a switch fed from VIN, released once the OTA's tail current flows. wk_ota has a VIN port for this.
     - startup_settle, startup_overshoot and function rows; ``ota`` bench (hold_v, hold_release_v); the ``function`` bench is a power-up into 100 pF and records settle_us and overshoot_pct at slow_cold and fast_hot.
   * - R2
     - With a 40 dB OTA the finite-loop-gain error at slow_cold, VIN 0.45 V, 1 uA is 1.1 to 1.4%, above its share.
     - high
     - OTA gain of at least 50 dB at every corner; the loop-gain share is 1.0% and is computed from the measured OTA gain and sink transconductance.
     - ``ota`` bench row ota_gain (DC gain with OUT at the sink's gate voltage, 43 dB at fast_hot, pending); budget_loop_gain (pending until the model exists).
   * - R3
     - A pfet_01v8 input pair cannot carry its tail current with its gates at 0.4 V from a 1.14 V rail, so the tail falls into triode.
     - high
     - Input pair on pfet_01v8_lvt of at least 120 um2 a device.
     - ``ota`` bench row ota_tail_headroom at VOUT 1.14 V, with the tail current printed beside it; budget_offset.
   * - R4
     - Small input devices give 9 mV of 3-sigma offset, 2.25% at the output.
     - medium
     - Pair of at least 120 um2 and nfet_01v8 mirror of at least 50 um2 a device.
     - budget_offset over the fixed-seed mismatch run.
   * - R5
     - The pump's strength follows the MIM capacitance, so one sizing must give enough output at fast_hot (cap low), VIN 0.45 V, and not too much current at slow_cold (cap high), VIN 0.5 V.
     - high
     - About 3.5 pF a branch, open-loop output of at least 1.30 V at VIN 0.45 V and 1.2 uA, capacity of at most 2.1 uA at VIN 0.5 V.
     - ``pump`` bench rows pump_open and pump_capacity at every corner; efficiency; output_load.
   * - R6
     - Switch gates and junctions on the flying nodes and the driver loss were left out of the efficiency estimate.
     - medium
     - One loss line of at most 0.85 uW at VIN 0.5 V, tt, and at most 0.2 pF on each flying node.
     - efficiency row; ``clkgen`` bench power_uw.
   * - R7
     - nfet_01v8_lvt is the weak device at VIN 0.45 V, slow_cold, so drivers sized at typical fail there and a gate-delay dead time spreads by two decades.
     - high
     - Switches and drivers are sized at slow_cold with the NMOS near L 0.5 um; the dead time comes from feedback between the phases.
     - ``devices`` bench (sink_strength row, device currents printed); ``clkgen`` bench row clkgen_dead_time at every corner, with the edges printed.
   * - R8
     - The stage-4 PMOS junction diodes carry part of the well current, so the in-circuit multiplication is 1.5 to 4, not beta+1.
     - medium
     - The sink is sized for I_D/1.5; the multiplication is measured in circuit and used as the model's beta.
     - ``pump`` bench rows well_multiplication (0.5 uA) and well_multiplication_high (1.5 uA) at every corner; the recorded pump bench run with the stage-4 source junction carried by the PNP alone (as=1e-6, ps=0, schematic) gave 4.2 to 7.8 against 2.8 to 3.0 with the junctions (note "Stage-4 source junction carried by the PNP alone").
   * - R9
     - A divider at 0.35 um width mismatches by 0.82% at 3 sigma, above the 0.75% share.
     - medium
     - Identical units 0.69 um wide.
     - budget_divider over the fixed-seed mismatch run.
   * - R10
     - At slow_cold, VIN 0.45 V, 100 pF the load step settles in 72 to 99 us against 100 us.
     - medium
     - Miller capacitor sized from the stability row, sink kept above 0.13 uA at every corner.
     - loadstep_settle at every corner.
   * - R11
     - A peak-efficiency sweep of 20 settled points takes about 20 minutes.
     - medium
     - The peak bench runs at most three points.
     - CI time printed by ``.ci/run``.
   * - R12
     - R_OUT = N/(2 f C) was misstated as 0.4 to 0.7 MOhm for 2 to 5 pF.
     - low
     - The plan names 3.5 pF a branch and 0.57 MOhm.
     - ``pump`` bench r_out_mohm.
   * - C1
     - Every bench runs at trim code 4, where the T1 and T0 switches are both open, so a missing or exchanged trim segment would pass every row. The step per code was not defined.
     - medium
     - The trim law is +1.0% of VOUT per code, rising with the code (code 0 about -4%, code 7 about +3%). The ``trim`` bench runs all eight codes.
     - ``trim`` bench rows trim_step_min and trim_step_max (0.8 to 1.2% a step); planted fault ``swapped_trim_segments``.
   * - S1
     - Found in simulation of the first cut: the pfet clamps the opposite flying node near the stage output, so a cross-coupled recharge nfet has one stage gain (about 0.2 V) on its gate for most of the half period, and the pump gave 1.34 uA at 1.2 V, VIN 0.5 V, tt (pump bench, schematic).
     - high
     - Superseded by the boosted gate drive (D1, B1 below): every switch now takes its gate from a boost node, and the next-stage gates and the stage-4 booster of the first cut are gone.
     - ``pump`` bench rows pump_open, pump_capacity, pump_nmos_off and pump_pmos_off at every corner.
   * - S2
     - The start-up hold must be fed from VIN, which the planned ports of wk_ota did not carry.
     - medium
     - wk_ota has a seventh port, VIN.
     - startup and function rows.
   * - S3
     - Found in simulation of the whole circuit with the boosted clock generator: at slow_cold, VIN 0.45 V, the start-up doubler holds the rail at 1.3 to 1.5 VIN, where the LVT logic needs most of a half period for one phase; the B windows come late or not at all, the main doubler (which transfers only inside a B window) never takes over, and the output stays below 0.05 V for 200 to 300 us after power-up. The clock generator's own bench starts there, because its stand-in for the boost capacitors is lighter than the drawn pump.
     - high
     - After three attempts that did not lift the rail (the generator as built, a B pull-up gated by the request with the hold on the pull-up's state, start-up capacitors of 36 x 36 um), a minimum pfet from each flying node to the rail, gated by the kick that holds the phase up, transfers in every phase without a B window. The clock generator bench now carries the drawn pump's boost capacitors, which raises clkgen_power to 0.723 uW (pending).
     - function, startup_settle, startup_overshoot and device_voltage at slow_cold; loss_line; clkgen_power (signoff/pending).
   * - S4
     - Found in the startup bench at slow_cold (20 pF): the OTA's mirror gates are charged only after the hold releases, so for about 30 us the OTA can raise GATE but not lower it, and the output dips from 1.20 to 1.08 V and settles in 185 us against 150 us.
     - medium
     - Mirror devices 0.75/10 in place of 1.5/20 (half the gate at the same W/L) and a 2.2 pF Miller capacitor; eleven variants recorded in the note "Output dip at the hold release, slow_cold startup".
     - startup_settle and startup_overshoot at every corner; ota_gain and the ``ota`` bench release rows; stability (refstep).
   * - S5
     - Found in the load bench at fast_hot, VIN 0.45 V: the pump's capacity at 1.2 V (about 1.34 uA) leaves about 0.13 uA over the load and the regulator, so after the load step the output recovers with the pump's own time constant and is still moving at the end of the run.
     - medium
     - Nine variants were recorded (note "Slow recovery from the load step at fast_hot, VIN 0.45 V"). Closed with H2 below.
     - output_load, load_regulation, loadstep_settle and loadstep_overshoots at fast_hot, VIN 0.45 V.
   * - D1
     - At the end of a transfer the conducting pfet has its gate on the recharged opposite node, so its VSG falls to one stage gain (0.19 V at slow_cold), where a 4 um pfet_01v8_lvt carries 13 nA, and each stage keeps about 0.15 V of its swing.
     - high
     - Every transfer pfet takes its gate from a boost node on its own BN phase, which falls about 2 VIN times the coupling ratio below the rest level while its phase transfers.
     - ``pump`` bench pmos_drive_v and rows pump_open and pump_capacity at every corner; the crossing ss with cap low, VIN 0.45 V, in doc/crossings.md.
   * - D2
     - An off pfet with its gate at its source leaks 0.27 uA at ff, 70 C, VSD 0.19 V, so four stages leak about 1 uA back and output_load at fast_hot, VIN 0.45 V, fails.
     - high
     - The pfet boost node rests on the next stage's output (stage 4: VAUX), so an off pfet sits at VSG of minus one stage gain.
     - ``pump`` bench rows pump_pmos_off (at least 0.1 V), pump_backward (at most 0.05 uA) and pump_rest_level at every corner.
   * - D3
     - With 3.0 pF and 0.05 pF of parasitics, slow_cold at VIN 0.5 V gives 2.16 uA against 2.1 uA, and no capacitance also meets pump_open at fast_hot once D2's leakage counts.
     - medium
     - 2.91 pF a branch, 2/0.5 um nfets and 4/0.35 um pfets with boosted gates firmly off; the parasitics of a drawn flying node are about 11 fF. Both pump rows hold within 0.5% of their limits at every CI corner and both crossings (schematic and extracted).
     - ``pump`` bench rows pump_open and pump_capacity at every corner, and on the extracted netlist; ``wk_pump`` configuration row pump_headroom.
   * - D4
     - The sink takes the pump's excess continuously, mostly from VOUT through the stage-4 drain junctions, so the ripple follows the pump's whole current: 13.2 to 14.0 mV p-p over the first cut's mismatch run against the 10 mV share.
     - medium
     - The stage-4 pfet has two fingers on a shared drain with the sources outside, and the wk_pnp emitters equal that source area, so the flying node that transfers carries about two thirds of the well current.
     - ripple at every corner (7.6 to 8.9 mV p-p at VIN 0.6 V, 1 uA, 100 pF) and budget_ripple over the mismatch run (0.36% at 3 sigma against 0.42%), load bench on the extracted pump.
   * - F1
     - At tt, 0 C, VIN 0.5 V, 1 uA the output ran past 1.26 V after power-up. The hold released at 0.84 V, the OTA then wound GATE down to 0.21 V while the output rose, and with the output only 3% high it could lift GATE again at 1 to 3 mV/us.
     - high
     - The hold releases only once the tail current is established and FB is within about 30 mV of VREF, so on a slow power-up it lets go just below the target and GATE moves by 9 to 34 mV afterwards.
     - function bench at 0 and 70 C for tt, ss and ff (doc/crossings.md): at tt, 0 C the output settles at 1.198 V with 0.005% overshoot; ``ota`` bench hold_release_v (1.06 to 1.10 V) at every corner.
   * - F2
     - During power-up the held sink pulled NW4 within a few mV of ground, so the stage-4 sources injected into the substrate through the PNP, and at VIN 0.45 V the output reached only 0.97 V at 400 us.
     - medium
     - The hold's replica is an LVT copy twenty sinks wide fed through 1.2 MOhm, which holds the sink at 2 to 15 nA, a tenth to a hundredth of the first cut's held current, while GATE still starts near the sink's turn-on.
     - ``ota`` bench hold_sink_na (1.6 to 15 nA); function bench at tt, where NW4 stays 0.2 to 0.45 V below VOUT while VOUT rises from 0.4 to 1.1 V; startup rows and function at slow_cold (pending for the clock generator's start, S3).
   * - B1
     - Found while the gate drive was planned: a boost node can only move the way its phase moves, and none of P1, P2, B1 and B2 falls after P1 rises, so a pfet boost node on B2 would stay on from the end of one P2 window to the start of the next and conduct backward at both ends of its transfer.
     - high
     - wk_clkgen also makes B1N and B2N, the complements of B1 and B2 from the same booster level; wk_clkgen and wk_pump carry two more ports.
     - ``clkgen`` bench rows clkgen_boost_swing and clkgen_boost_margin; ``pump`` bench pmos_drive_v and pump_pmos_off.
   * - G1
     - With the pfet rest level one stage gain above its source, the end-of-conduction drive at slow_cold, VIN 0.45 V, is the coupling ratio times 1.8 VIN less 0.19 V, 0.55 to 0.62 V (1.2 to 1.4 VIN) against the 1.6 VIN of the plan; a 1 um pfet then leaves 23 mV on a 2.9 pF node after 450 ns.
     - high
     - The drive budget is what the boost levels give. The pfets are 4 um with 200 fF boost capacitors (coupling about 0.9), the nfet boost capacitors 60 fF; the widths were chosen on the pump bench at ss and ff with cap low.
     - ``pump`` bench nmos_drive_v (0.66 to 0.70 V) and pmos_drive_v (0.50 to 0.55 V) at every corner, rows pump_open and pump_capacity.
   * - G2
     - A diode peak detector on X4A and X4B for the stage-4 rest level settles within a few tens of mV of VOUT at ff, 70 C, cap low, VIN 0.45 V, where a 1 um stage-4 pfet leaks 30 to 97 nA, about 0.1 uA of backward current.
     - high
     - VAUX comes from a small unloaded replica of stage 4 on V3 whose pfets take their gates from GP4A and GP4B; it sits 0.16 to 0.26 V above VOUT.
     - ``pump`` bench rows pump_rest_level (at least 0.1 V) and pump_backward at every corner.
   * - G3
     - A 20/6 LVT pair puts its common source at 0.572 V at ff, 70 C, so with the LVT sink's GATE at 0.48 V the pair has 0.09 V of VSD and the 50 dB row is at risk.
     - medium
     - Three 18/20 LVT devices in series a side (W/L 0.3) and a 4/2 LVT sink; the pair keeps 0.36 V at fast_hot and the tail 0.13 V at slow_cold, VOUT 1.14 V.
     - ``ota`` bench rows ota_gain and ota_tail_headroom, pair_vsd_v printed at every corner.
   * - G4
     - The change's first section stated that no phase falls after P1 rises, which B1 does.
     - low
     - Reworded in the plan change: no phase has a falling edge at the start of P1's window and a rising edge before its end.
     - none needed.
   * - H1
     - Third round, whole circuit with the extracted pump at slow_cold: the cell ramped from 0 to 0.45 V in 300 us (1 uA, 100 pF) leaves VOUT at 0.04 mV after 450 us. The sequencer wakes on the start-up doubler's rail, where B2 rises late in every period just as want2 falls, so hold2 (the NOR of want2 and B2) never releases and phase 1 is never driven.
     - high
     - Each B window needs its phase's turn, a latch that is set once the other phase has been driven and cleared when the clock asks for the other phase while it is idle, so a late B line cannot hold its phase for more than one period. 18 fF went on each turn node when the latch was cleared as the clock turns; later flips in the load and reference step benches were the time step, and the whole-circuit benches now run at trtol 3 (note "Turn latches flipped by the time step"), but without the 18 fF a turn was still lost at tt, VIN 0.6 V at trtol 3, so the capacitor stays. With the 18 fF the 0.42 um clear could not bring the turn down within the half period at the start-up doubler's lowest rail, and the sequencer locked again on 1 ms and 3 ms cell ramps at slow_cold and on the 3 ms ramp at ff, 70 C, VIN 0.45 V; the clear's NMOS are now 3 um (note "The turn latch's clear at the lowest rail"). The settled state of the steady-state benches pins the latches, the start-up doubler and the request. The block note of the clock generator lists every state of the sequencer and its exit (note "The clock generator locks on a slow cell ramp at slow_cold"). On a 3 ms ramp at ff, 70 C, VIN 0.45 V the generator starts only as the cell reaches 0.45 V (startup_margin_hot, pending); the figures of the 3 ms ramps with the 3 um clear are in doc/crossings.md.
     - ramp_output and ramp_settle (300 us ramp) and ramp_fast_settle (the function bench's 10 us ramp) at every corner; planted fault ``window_without_turn``; the 3 ms ramp and the shadow to 0.25 V, run once with ``crossings/startup_cases.sh``.
   * - H2
     - Third round: with GATE at ground and VOUT held at 1.2 V the whole circuit's pump gives 4 to 5% less than the pump bench (1.27 against 1.345 uA at fast_hot, VIN 0.45 V), so at full load the shunt keeps about 0.06 uA and the output after the load step is still moving at the end of the run.
     - high
     - About two thirds of the loss is the pump's own phase charge and the clock generator's current through the cell's 1 kOhm, which the pump bench's phases skip (note "Pump capacity in the whole circuit"). The OTA draws nine tenths of its bias from VIN (about 50 nA less from VOUT), the final PMOS of the clock generator have their n-wells on the rail (row E1), and the load bench now steps its load once the output has settled and runs until the output and the sink's gate have settled again, up to 225 us after the step.
     - the four loaded rows at fast_hot, VIN 0.45 V, met in the ``.ci/run`` of commit 76b9864 (1.1987 V, 1.49 mV/uA, 64 us, one overshoot); circuit_capacity (capacity bench) at every corner, printed beside the pump bench's pump_capacity_ua_045 and pump_capacity_ua_050, 1.119 uA against 1.13 uA at fast_hot, VIN 0.45 V, pending with three recorded attempts as its out_of_reach.
   * - H3
     - Third round: ngspice drops the temperature coefficient of res_xhigh_po, so the clock generator's delays and the divider's current at 0 and 70 C rest on the 25 C value. The kit's model gives tc1 = -1.47e-3 - 5e-7 rs from 25 C, about -2.5e-3/K, twice the coefficient the review quoted, so the poly is 6.7% high at slow_cold and 9.9% low at fast_hot.
     - medium
     - A crossing scales each res_xhigh_po body in a copy of the cells by the kit's factor and runs the clock generator bench and the regulator's current (doc/crossings.md, section "Poly temperature coefficient").
     - ``make poly-tc`` (crossings/poly_tc.py), outside CI.
   * - H4
     - Third round: the drawn pump's configuration listed wk_pnp with no layout, so signoff held pump_headroom to the schematic and a 'tool:' row stood.
     - low
     - signoff/wk_pump.toml lists wk_pump alone, and the pump bench includes the PNP's schematic beside the extracted netlist.
     - ``signoff run signoff/wk_pump.toml`` (pump_headroom on the extracted netlist).
   * - E1
     - Efficiency 17.78% against 18% at ff, high passives, 70 C, VIN 0.5 V, 1 uA.
     - low
     - Final PMOS n-wells on the rail, 14 um, 14 x 14 um coupling (note "Final PMOS leakage at ff, 70 C with high capacitors").
     - load bench at ff_caphigh_hot in ``make crossings``.
