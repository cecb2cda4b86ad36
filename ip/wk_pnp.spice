.subckt wk_pnp X4A X4B NW4 VSS

* six 0.68 um units a node: emitter area 2.77 um2 against the pmos as of 2.9 um2
XQA1 VSS NW4 X4A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQA2 VSS NW4 X4A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQA3 VSS NW4 X4A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQA4 VSS NW4 X4A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQA5 VSS NW4 X4A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQA6 VSS NW4 X4A sky130_fd_pr__pnp_05v5_W0p68L0p68

XQB1 VSS NW4 X4B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB2 VSS NW4 X4B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB3 VSS NW4 X4B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB4 VSS NW4 X4B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB5 VSS NW4 X4B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB6 VSS NW4 X4B sky130_fd_pr__pnp_05v5_W0p68L0p68

.ends wk_pnp
