# pump_headroom and the undrawn PNP

## Seen

In build/layout/full_wt the spec check fails pump_headroom with "wk_pnp has no layout yet; met on the schematic", and values.csv marks the three corners "schematic". The bench did simulate the extracted wk_pump (its cells.spice begins with Magic's netlist), and every corner met 1.26 V.

## Cause

In a configuration of kind analog, a bench cell without a layout makes its rows count as simulated on the schematic, and such a row fails. wk_pnp is listed in signoff/wk_pump.toml with layout "" and is never drawn.

## Fix

Not applied, since signoff/wk_pump.toml and benches/pump.sp are not part of the layout. In a trial copy where benches/pump.sp places the six sky130_fd_pr__pnp_05v5_W0p68L0p68 units itself in place of xpnp (collector 0, base nw4, emitters x4a and x4b) and wk_pnp leaves [library] cells, `signoff run signoff/wk_pump.toml --out build/layout/pnp_inline` ends in SIGNOFF PASS with the same three values, marked "layout". That trial also had the wire-load estimates taken out of the schematic (note "LVS of the drawn core and the wire-load estimates").
