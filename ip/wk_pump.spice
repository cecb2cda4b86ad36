.subckt wk_pump VIN P1 P2 B1 B2 B1N B2N GATE VOUT X4A X4B NW4 VSS

* stage 1
* 38 um square, 2.91 pF a branch. Keep it: pump_capacity at slow_cold and pump_open at
* fast_hot and at the crossings are all within 0.5% of their limits.
XC1A X1A P1 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC1B X1B P2 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* 2/0.5 um: settles the flying node within 2 mV at ss, 0 c on a boost of about 0.66 v
XN1A X1A GN1A VIN VIN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN1B X1B GN1B VIN VIN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4/0.35 um: the end-of-transfer drive is only about 0.5 v at ss, 0 c
XP1A V1 GP1A X1A V1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP1B V1 GP1B X1B V1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* recharge gates: 60 fF on the opposite b phase, keepers to the stage input
XBN1A GN1A B2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XBN1B GN1B B1 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XKN1A GN1A GN1B VIN VIN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN1B GN1B GN1A VIN VIN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* transfer gates: 200 fF on the own bn phase, keepers to the next stage output
* the keepers are 1 um long because at 0.35 um an lvt pfet leaks 0.13 ua/um at vsg 0, ff 70 c
XBP1A GP1A B1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XBP1B GP1B B2N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XKP1A GP1A GP1B V2 V2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKP1B GP1B GP1A V2 V2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* stage 2
XC2A X2A P2 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC2B X2B P1 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XN2A X2A GN2A V1 V1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN2B X2B GN2B V1 V1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2A V2 GP2A X2A V2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP2B V2 GP2B X2B V2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XBN2A GN2A B1 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XBN2B GN2B B2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XKN2A GN2A GN2B V1 V1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN2B GN2B GN2A V1 V1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XBP2A GP2A B2N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XBP2B GP2B B1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XKP2A GP2A GP2B V3 V3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKP2B GP2B GP2A V3 V3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* stage 3
XC3A X3A P1 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC3B X3B P2 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XN3A X3A GN3A V2 V2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN3B X3B GN3B V2 V2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP3A V3 GP3A X3A V3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP3B V3 GP3B X3B V3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XBN3A GN3A B2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XBN3B GN3B B1 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XKN3A GN3A GN3B V2 V2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN3B GN3B GN3A V2 V2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XBP3A GP3A B1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XBP3B GP3B B2N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XKP3A GP3A GP3B VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKP3B GP3B GP3A VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* stage 4
XC4A X4A P2 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC4B X4B P1 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XN4A X4A GN4A V3 V3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN4B X4B GN4B V3 V3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4/0.35 um in two fingers on a shared drain (VOUT) with the sources outside, so the
* source p+ on the flying nodes outweighs the drain in NW4. as equals three pnp units.
XP4A VOUT GP4A X4A NW4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=1.388 ad=0.58 ps=9.39 pd=4.58
XP4B VOUT GP4B X4B NW4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=1.388 ad=0.58 ps=9.39 pd=4.58
XBN4A GN4A B1 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XBN4B GN4B B2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XKN4A GN4A GN4B V3 V3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN4B GN4B GN4A V3 V3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XBP4A GP4A B2N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XBP4B GP4B B1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* keepers to VAUX, since stage 4 has no next stage
XKP4A GP4A GP4B VAUX VAUX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKP4B GP4B GP4A VAUX VAUX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* stage output decoupling
* 300 fF a node. Without it a stage output moves by 0.1 to 0.2 v while the switches on it
* are open, which lifts an off nmos to vgs 0.08 v and an off pfet to vsg -0.07 v.
XCV1 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCV2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCV3 V3 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* VAUX, an unloaded copy of stage 4 on V3 with 100 fF flying capacitors
* The replica pfets take their gates from GP4A and GP4B. Cross-coupled gates would turn both
* on in the dead time, when both replica nodes are low, and VAUX would sag towards VOUT.
XCAUXA XAUXA P1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCAUXB XAUXB P2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XNAUXA XAUXA XAUXB V3 V3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNAUXB XAUXB XAUXA V3 V3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPAUXA VAUX GP4B XAUXA VAUX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPAUXB VAUX GP4A XAUXB VAUX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* sink
* 4/2 um lvt: gate about 0.04 v lower than 2/2, which the ota gain needs at fast_hot
XSINK NW4 GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends wk_pump
