.subckt wattkin VIN VSS CLK VREF IBIAS T2 T1 T0 VOUT
xclkgen CLK P1 P2 B1 B2 B1N B2N VIN VSS wk_clkgen
xpump VIN P1 P2 B1 B2 B1N B2N GATE VOUT X4A X4B NW4 VSS wk_pump
xpnp X4A X4B NW4 VSS wk_pnp
xota VOUT VSS FB VREF GATE IBIAS VIN wk_ota
xdivider VOUT FB VSS T2 T1 T0 wk_divider

* wire loads between the blocks
* boosted phases, about 200 um of met2 each
cwire_b1 B1 VSS 30f
cwire_b2 B2 VSS 30f
cwire_b1n B1N VSS 30f
cwire_b2n B2N VSS 30f
cwire_vout VOUT VSS 60f
cwire_gate GATE VSS 15f
cwire_fb FB VSS 15f
cwire_clk CLK VSS 10f
.ends wattkin
