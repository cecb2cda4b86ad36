Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. Their findings, and the cases of a second reading of the plan, are kept here with the test or run that covers each. A row marked pending is on ``signoff/pending`` with its figure. Figures in the R rows come from the reviewers' hand analysis of the plan; figures in the S rows come from simulation of the schematic.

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
     - ``pump`` bench rows well_multiplication (0.5 uA) and well_multiplication_high (1.5 uA); a run with the stage-4 source junction carried by the PNP alone is pending.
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
     - Recharge gates of stages 1 to 3 come from the next stage's node on the same phase, and stage 4 has a small booster pair on VOUT. This changes the pump's topology and has not yet had the independent review the plan had.
     - ``pump`` bench rows pump_open and pump_capacity; function and load rows.
   * - S2
     - The start-up hold must be fed from VIN, which the planned ports of wk_ota did not carry.
     - medium
     - wk_ota has a seventh port, VIN.
     - startup and function rows.
