.subckt wk_divider VOUT FB VSS T2 T1 T0

* top leg, 132 units
* units of 0.69 x 19.21 um, 60.6 kohm each: 198 units and 100 na at code 4.
* each leg is one device of its units in series, because ngspice spends about 27 us of cpu on
* every res_xhigh_po at every iteration. the merged heads move the code 4 ratio by about 0.01%.
xtop VOUT FB VSS sky130_fd_pr__res_xhigh_po_0p69 l=2535.72

* bottom leg, 63 fixed units
xbottom FB seg4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=1210.23

* trim segments of 4, 2 and 1 units
xseg4 seg4 seg2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=76.84
xseg2 seg2 seg1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=38.42
xseg1 seg1 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=19.21

* trim switches
* 10/0.15: 156 ohm at vgs 1.14 v, slow_cold, a quarter of a percent of one unit
xswitch4 seg4 T2 seg2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xswitch2 seg2 T1 seg1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xswitch1 seg1 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

.ends wk_divider
