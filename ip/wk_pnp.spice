.subckt wk_pnp X4A X4B NW4 VSS

* three 0.68 um units a node: 1.387 um2 of emitter against the stage-4 pfet as of 1.388 um2
XQA1 VSS NW4 X4A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQA2 VSS NW4 X4A sky130_fd_pr__pnp_05v5_W0p68L0p68
XQA3 VSS NW4 X4A sky130_fd_pr__pnp_05v5_W0p68L0p68

XQB1 VSS NW4 X4B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB2 VSS NW4 X4B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB3 VSS NW4 X4B sky130_fd_pr__pnp_05v5_W0p68L0p68

.ends wk_pnp
