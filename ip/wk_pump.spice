.subckt wk_pump VIN P1 P2 GATE VOUT X4A X4B NW4 VSS

* stage 1
* 41.83 um square: 3.5 pF a branch, r_out about 0.57 mohm
XC1A X1A P1 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
XC1B X1B P2 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
* 60/0.5 um, two fingers on a shared drain: the nmos is the weak switch at ss 0 c
* each recharge nmos takes its gate from the next stage's node on the same phase, which
* swings about two stage gains above its source. the opposite node of its own stage is
* clamped near the stage output by the pfet, so it leaves only one stage gain (about 0.2 v).
XN1A X1A X2A VIN VIN sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 as=17.4 ad=8.7 ps=121.16 pd=60.58
XN1B X1B X2B VIN VIN sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 as=17.4 ad=8.7 ps=121.16 pd=60.58
* 4/0.35 um, two fingers on a shared source: the lvt pfet is far stronger than the nmos
XP1A V1 X1B X1A V1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16
XP1B V1 X1A X1B V1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16
* wire-load estimate, flying node
CW1A X1A VSS 20f
CW1B X1B VSS 20f

* stage 2
XC2A X2A P2 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
XC2B X2B P1 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
XN2A X2A X3A V1 V1 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 as=17.4 ad=8.7 ps=121.16 pd=60.58
XN2B X2B X3B V1 V1 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 as=17.4 ad=8.7 ps=121.16 pd=60.58
XP2A V2 X2B X2A V2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16
XP2B V2 X2A X2B V2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16
CW2A X2A VSS 20f
CW2B X2B VSS 20f

* stage 3
XC3A X3A P1 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
XC3B X3B P2 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
XN3A X3A X4A V2 V2 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 as=17.4 ad=8.7 ps=121.16 pd=60.58
XN3B X3B X4B V2 V2 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 as=17.4 ad=8.7 ps=121.16 pd=60.58
XP3A V3 X3B X3A V3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16
XP3B V3 X3A X3B V3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16
CW3A X3A VSS 20f
CW3B X3B VSS 20f

* stage 4
XC4A X4A P2 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
XC4B X4B P1 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
XN4A X4A BOOSTA V3 V3 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 as=17.4 ad=8.7 ps=121.16 pd=60.58
XN4B X4B BOOSTB V3 V3 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 as=17.4 ad=8.7 ps=121.16 pd=60.58
* n-well on NW4, the sink's drain; the source junction sets the pnp count
XP4A VOUT X4B X4A NW4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 as=2.9 ad=5.8 ps=20.58 pd=41.16
XP4B VOUT X4A X4B NW4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 as=2.9 ad=5.8 ps=20.58 pd=41.16
CW4A X4A VSS 20f
CW4B X4B VSS 20f

* sink
* 2/2 um: matched by the replica in the ota's start-up hold
XSINK NW4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* stage 4 gate booster
* an unloaded pair of nodes that swings from VOUT to about VOUT + VIN, because stage 4 has
* no next stage to take the recharge gates from. 0.8 pF against 0.25 pF of gate.
XCBA BOOSTA P1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCBB BOOSTB P2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 2/0.5 um: only recharges the booster node
XNBA BOOSTA BOOSTB VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNBB BOOSTB BOOSTA VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends wk_pump
