.subckt wk_clkgen CLK P1 P2 VIN VSS

* clock inverter
* 2 um at l 0.5: drives one nor input, nmos is the weak device at ss 0 C
xnclk clk_bar CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1 um: pmos carries about ten times the nmos current per um
xpclk clk_bar CLK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* phase 1 nor, released by phase 2
* 6 um at l 0.5: pulls the nor output down against the pre-driver gate at ss 0 C
xnnor_clock1 nor1 clk_bar VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnnor_hold1 nor1 hold2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
* 3 um fingers: two in series still outpull the nmos pair
xpnor_clock1 stack1 clk_bar VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpnor_hold1 nor1 hold2 stack1 VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58

* phase 1 pre-driver
* 28 um: about a sixth of the final nmos
xnpre1 gate1 nor1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 as=8.12 ad=8.12 ps=56.58 pd=56.58
* two 3 um fingers: 3 um gives the most pmos current per um
xppre1_0 gate1 nor1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xppre1_1 gate1 nor1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58

* phase 1 final driver
* 160 um at l 0.5: sinks the flying-capacitor current, sized against tt power
xnfinal1 P1 gate1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
* ten 3 um fingers: sources the same current with a tenth of the nmos gate area
xpfinal1_0 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal1_1 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal1_2 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal1_3 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal1_4 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal1_5 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal1_6 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal1_7 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal1_8 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal1_9 P1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58

* phase 1 hold to the other nor
* the nor output is fed back, not the phase, so a phase that cannot finish its swing at ss 0 C
* never stalls the other one. 40 um of xhigh poly (about 120 kohm) with the nor gate sets
* the floor of the dead time at ff 70 C, where gate delays alone give under 4 ns.
xrhold1 hold1 nor1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40

* phase 2 nor, released by phase 1
* 6 um at l 0.5: pulls the nor output down against the pre-driver gate at ss 0 C
xnnor_clock2 nor2 CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnnor_hold2 nor2 hold1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
* 3 um fingers: two in series still outpull the nmos pair
xpnor_clock2 stack2 CLK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpnor_hold2 nor2 hold1 stack2 VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58

* phase 2 pre-driver
* 28 um: about a sixth of the final nmos
xnpre2 gate2 nor2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 as=8.12 ad=8.12 ps=56.58 pd=56.58
* two 3 um fingers: 3 um gives the most pmos current per um
xppre2_0 gate2 nor2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xppre2_1 gate2 nor2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58

* phase 2 final driver
* 160 um at l 0.5: sinks the flying-capacitor current, sized against tt power
xnfinal2 P2 gate2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
* ten 3 um fingers: sources the same current with a tenth of the nmos gate area
xpfinal2_0 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal2_1 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal2_2 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal2_3 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal2_4 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal2_5 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal2_6 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal2_7 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal2_8 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpfinal2_9 P2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58

* phase 2 hold to the other nor
* the nor output is fed back, not the phase, so a phase that cannot finish its swing at ss 0 C
* never stalls the other one. 40 um of xhigh poly (about 120 kohm) with the nor gate sets
* the floor of the dead time at ff 70 C, where gate delays alone give under 4 ns.
xrhold2 hold2 nor2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40

.ends wk_clkgen
