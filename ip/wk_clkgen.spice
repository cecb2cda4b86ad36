.subckt wk_clkgen CLK P1 P2 B1 B2 B1N B2N VIN VSS

* start-up doubler on the clock pin
* it brings the rail up from VIN alone, so every gate in it sees only VIN. The clock_bar
* devices are sized for ss, 0 C, where the nmos carries a thousandth of its boosted current.
xpclock clock_bar CLK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnclock clock_bar CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58
xcstart1 start1 CLK sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcstart2 start2 clock_bar sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* l 0.5 gives the most current per um of gate at VGS = VIN, ss 0 C
xnstart1 VIN start2 start1 VIN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xnstart2 VIN start1 start2 VIN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* l 0.35: at l 0.5 the transfer is four times weaker at ss and start-up stalls near 0.6 V
xpstart1 rail start2 start1 rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpstart2 rail start1 start2 rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* main doubler on the phases
xcfly1 fly1 P1 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcfly2 fly2 P2 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* each clamp gate is kicked from the other phase's pull-up signal, so it sits most of a
* rail swing above VIN while its own phase is low, and at VIN otherwise
xcclamp1 clamp_gate1 up2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcclamp2 clamp_gate2 up1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xnkeep_clamp1 VIN clamp_gate2 clamp_gate1 VIN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnkeep_clamp2 VIN clamp_gate1 clamp_gate2 VIN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclamp1 VIN clamp_gate1 fly1 VIN sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnclamp2 VIN clamp_gate2 fly2 VIN sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
* the transfer conducts only inside its B window, with the whole rail as gate drive. Gated
* any earlier, it drains the rail into a flying node that has not risen yet during start-up.
xpfly1 rail B1N fly1 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpfly2 rail B2N fly2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* second transfer on the kick, which is low while the final pmos holds the phase up, so the
* doubler lifts the rail before any B window opens. It conducts back from the rail only while
* the phase rises. The smallest device carries the few uA that the start-up needs.
xpfly_kick1 rail kick1 fly1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpfly_kick2 rail kick2 fly2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcrail rail VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* clock into the rail domain
* the pull-up is sourced from start2, not from the rail, so it keeps VIN of drive while
* the rail is still low during start-up
xprequest request_bar start1 start2 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnrequest request_bar CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xprequest_buffer request request_bar rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnrequest_buffer request request_bar VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 1 request, released once the phase 2 pull-down is on
* the poly sets the dead time at fast_hot
xpwant1_0 want1_a request_bar rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpwant1_1 want1_b down_bar2 want1_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrwant1 want1_b want1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=150
xnwant1_0 want1 request_bar VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwant1_1 want1 down_bar2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 1 drive, held until B1 is down
* the poly sets the margin between the end of B1 and the fall of P1. At 300 um P1 still
* waits 7 ns at fast_hot for B1N, which the longer share brings up later.
xphold1_0 hold1_a want1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xphold1_1 hold1_b B1 hold1_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrhold1 hold1_b hold1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
xnhold1_0 hold1 want1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnhold1_1 hold1 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdrive1 drive1 hold1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndrive1 drive1 hold1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 1 driver sequence
xpup_bar1_0 up_bar1 drive1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpup_bar1_1 up_bar1 down_bar1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnup_bar1_0 up_bar1 drive1 up_bar1_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnup_bar1_1 up_bar1_a down_bar1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* up also kicks the other phase's clamp gate
xpup1 up1 up_bar1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 as=0.203 ad=0.203 ps=1.98 pd=1.98
xnup1 up1 up_bar1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xpkick1 kick1 up1 rail rail sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xnkick1 kick1 up1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the long nmos trips late, so the final nmos waits until the final pmos is off
xpkick_high1 kick_high1 kick1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnkick_high1 kick_high1 kick1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdown1_0 down1_a drive1 rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdown1_1 down1 kick_high1 down1_a rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndown1_0 down1 drive1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndown1_1 down1 kick_high1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdown_bar1 down_bar1 down1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndown_bar1 down_bar1 down1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 1 final driver
* the coupling capacitor is about eight times the pmos gate, so the gate swings from VIN to
* 0.6 to 0.8 VIN below ground and the pmos gets 1.6 to 1.8 VIN of drive
xccouple1 up_gate1 kick1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xpkeep1 up_gate1 up_gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* n-well on the rail: with it on VIN the lvt device leaks about 0.1 uA/um at VSG = 0, ff, 70 C,
* and the reverse bias cuts that to a quarter. 14 um keeps the phase above 90% of VIN under the
* pump's load at ss, 0 C with low capacitors.
xpfinal1_0 P1 up_gate1 VIN rail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
xpfinal1_1 P1 up_gate1 VIN rail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
xpfinal1_2 P1 up_gate1 VIN rail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
xpfinal1_3 P1 up_gate1 VIN rail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
* with the rail on its gate 4 um pulls the phase down in about 5 ns at ss, 0 C
xnfinal1 P1 down1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* phase 1 turn, set once phase 2 has been driven
* cleared when the clock asks for phase 2 while phase 2 is idle, so a B1 window opens at
* most once for each turn of phase 2. Without it a slow rail could leave B1 rising just as
* want1 falls in every period, which holds phase 1 up for good (see the block note).
xpturn1_0 turn1_a turn1_bar rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpturn1_1 turn1 request_bar turn1_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpturn1_2 turn1 hold2 turn1_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnturn1_0 turn1 turn1_bar VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* the clear carries the 18 fF down within the half period at the start-up doubler's lowest rail,
* 0.53 V at ss, 0 C; at 0.42 um it took over 400 ns there and the sequencer locked on slow cell ramps
xnturn1_1 turn1 request_bar turn1_b VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnturn1_2 turn1_b hold2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpturn_bar1_0 turn1_c turn1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpturn_bar1_1 turn1_bar drive2 turn1_c rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnturn_bar1_0 turn1_bar turn1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnturn_bar1_1 turn1_bar drive2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 18 fF holds the turn through the edges of its inputs. With only gates on it, the few ns in which
* the clear's inputs cross as the clock turns flipped it in one period of twenty at fast_hot
* (trtol 7), and a load run at tt, VIN 0.6 V lost a turn in passing even at trtol 3
xcturn1 turn1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* B1 window, opened once P1 is up
* the sense nmos has only the phase on its gate, and the poly sets the rise margin at fast_hot
xpwindow1_0 window1_bar want1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpwindow1_1 window1_bar fly1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpwindow1_2 window1_bar turn1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwindow1_0 window1_bar want1 window1_c VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwindow1_2 window1_c turn1 window1_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwindow1_1 window1_a P1 window1_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrwindow1 window1_b VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=250
xpwindow_buffer1 window1 window1_bar rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwindow_buffer1 window1 window1_bar VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* about 10 ns in which B and BN share their charge before the drivers take over. At 150 um
* the share stopped with 0.26 V still between the lines, and the rail made up the rest.
xrlate1 window1 window1_r VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
xplate1_0 window1_f window1_r rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnlate1_0 window1_f window1_r VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xplate1_1 window1_late window1_f rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnlate1_1 window1_late window1_f VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* B1 and B1N drivers
xpon1_0 on_bar1 window1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpon1_1 on_bar1 window1_late rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnon1_0 on_bar1 window1 on_bar1_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnon1_1 on_bar1_a window1_late VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpon1 on1 on_bar1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnon1 on1 on_bar1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpoff1_0 off1_a window1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpoff1_1 off1 window1_late off1_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnoff1_0 off1 window1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnoff1_1 off1 window1_late VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpoff_bar1 off_bar1 off1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnoff_bar1 off_bar1 off1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpshare_gate1_0 share_bar1 on_bar1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpshare_gate1_1 share_bar1 off_bar1 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnshare_gate1_0 share_bar1 on_bar1 share1_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnshare_gate1_1 share1_a off_bar1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* the share halves what the rail supplies to the lines
xpshare1 B1 share_bar1 B1N rail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* each line carries about 70 fF, and the drivers finish its edge in about 20 ns at ss, 0 C
xpb1 B1 on_bar1 rail rail sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xnb1 B1 off1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.5 as=0.203 ad=0.203 ps=1.98 pd=1.98
xpbn1 B1N off_bar1 rail rail sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xnbn1 B1N on1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.5 as=0.203 ad=0.203 ps=1.98 pd=1.98

* phase 2 request, released once the phase 1 pull-down is on
* the poly sets the dead time at fast_hot
xpwant2_0 want2_a request rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpwant2_1 want2_b down_bar1 want2_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrwant2 want2_b want2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=150
xnwant2_0 want2 request VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwant2_1 want2 down_bar1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 2 drive, held until B2 is down
* the poly sets the margin between the end of B2 and the fall of P2. At 300 um P2 still
* waits 7 ns at fast_hot for B2N, which the longer share brings up later.
xphold2_0 hold2_a want2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xphold2_1 hold2_b B2 hold2_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrhold2 hold2_b hold2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
xnhold2_0 hold2 want2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnhold2_1 hold2 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdrive2 drive2 hold2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndrive2 drive2 hold2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 2 driver sequence
xpup_bar2_0 up_bar2 drive2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpup_bar2_1 up_bar2 down_bar2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnup_bar2_0 up_bar2 drive2 up_bar2_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnup_bar2_1 up_bar2_a down_bar2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* up also kicks the other phase's clamp gate
xpup2 up2 up_bar2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 as=0.203 ad=0.203 ps=1.98 pd=1.98
xnup2 up2 up_bar2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xpkick2 kick2 up2 rail rail sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xnkick2 kick2 up2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the long nmos trips late, so the final nmos waits until the final pmos is off
xpkick_high2 kick_high2 kick2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnkick_high2 kick_high2 kick2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdown2_0 down2_a drive2 rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdown2_1 down2 kick_high2 down2_a rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndown2_0 down2 drive2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndown2_1 down2 kick_high2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdown_bar2 down_bar2 down2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xndown_bar2 down_bar2 down2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* phase 2 final driver
* the coupling capacitor is about eight times the pmos gate, so the gate swings from VIN to
* 0.6 to 0.8 VIN below ground and the pmos gets 1.6 to 1.8 VIN of drive
xccouple2 up_gate2 kick2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xpkeep2 up_gate2 up_gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* n-well on the rail: with it on VIN the lvt device leaks about 0.1 uA/um at VSG = 0, ff, 70 C,
* and the reverse bias cuts that to a quarter. 14 um keeps the phase above 90% of VIN under the
* pump's load at ss, 0 C with low capacitors.
xpfinal2_0 P2 up_gate2 VIN rail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
xpfinal2_1 P2 up_gate2 VIN rail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
xpfinal2_2 P2 up_gate2 VIN rail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
xpfinal2_3 P2 up_gate2 VIN rail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 as=1.015 ad=1.015 ps=7.58 pd=7.58
* with the rail on its gate 4 um pulls the phase down in about 5 ns at ss, 0 C
xnfinal2 P2 down2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* phase 2 turn, set once phase 1 has been driven
* cleared when the clock asks for phase 1 while phase 1 is idle, so a B2 window opens at
* most once for each turn of phase 1. Without it a slow rail could leave B2 rising just as
* want2 falls in every period, which holds phase 2 up for good (see the block note).
xpturn2_0 turn2_a turn2_bar rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpturn2_1 turn2 request turn2_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpturn2_2 turn2 hold1 turn2_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnturn2_0 turn2 turn2_bar VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* the clear carries the 18 fF down within the half period at the start-up doubler's lowest rail,
* 0.53 V at ss, 0 C; at 0.42 um it took over 400 ns there and the sequencer locked on slow cell ramps
xnturn2_1 turn2 request turn2_b VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnturn2_2 turn2_b hold1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpturn_bar2_0 turn2_c turn2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpturn_bar2_1 turn2_bar drive1 turn2_c rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnturn_bar2_0 turn2_bar turn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnturn_bar2_1 turn2_bar drive1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 18 fF holds the turn through the edges of its inputs. With only gates on it, the few ns in which
* the clear's inputs cross as the clock turns flipped it in one period of twenty at fast_hot
* (trtol 7), and a load run at tt, VIN 0.6 V lost a turn in passing even at trtol 3
xcturn2 turn2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* B2 window, opened once P2 is up
* the sense nmos has only the phase on its gate, and the poly sets the rise margin at fast_hot
xpwindow2_0 window2_bar want2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpwindow2_1 window2_bar fly2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpwindow2_2 window2_bar turn2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwindow2_0 window2_bar want2 window2_c VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwindow2_2 window2_c turn2 window2_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwindow2_1 window2_a P2 window2_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrwindow2 window2_b VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=250
xpwindow_buffer2 window2 window2_bar rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwindow_buffer2 window2 window2_bar VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* about 10 ns in which B and BN share their charge before the drivers take over. At 150 um
* the share stopped with 0.26 V still between the lines, and the rail made up the rest.
xrlate2 window2 window2_r VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
xplate2_0 window2_f window2_r rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnlate2_0 window2_f window2_r VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xplate2_1 window2_late window2_f rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnlate2_1 window2_late window2_f VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* B2 and B2N drivers
xpon2_0 on_bar2 window2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpon2_1 on_bar2 window2_late rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnon2_0 on_bar2 window2 on_bar2_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnon2_1 on_bar2_a window2_late VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpon2 on2 on_bar2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnon2 on2 on_bar2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpoff2_0 off2_a window2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpoff2_1 off2 window2_late off2_a rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnoff2_0 off2 window2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnoff2_1 off2 window2_late VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpoff_bar2 off_bar2 off2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnoff_bar2 off_bar2 off2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpshare_gate2_0 share_bar2 on_bar2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpshare_gate2_1 share_bar2 off_bar2 rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnshare_gate2_0 share_bar2 on_bar2 share2_a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnshare_gate2_1 share2_a off_bar2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* the share halves what the rail supplies to the lines
xpshare2 B2 share_bar2 B2N rail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* each line carries about 70 fF, and the drivers finish its edge in about 20 ns at ss, 0 C
xpb2 B2 on_bar2 rail rail sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xnb2 B2 off2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.5 as=0.203 ad=0.203 ps=1.98 pd=1.98
xpbn2 B2N off_bar2 rail rail sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xnbn2 B2N on2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.5 as=0.203 ad=0.203 ps=1.98 pd=1.98

* clamps on the poly ends that see only gates or a pmos drain
* a newton step can fling such a node by kilovolts, past the point where the kit's xhigh_po
* model turns its resistance negative, and the transient then runs away; an n+ diode keeps each
* within a junction drop of ground, and window1_r and window2_r also need it as antenna diodes
xdclamp_want1 VSS want1_b sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdclamp_want2 VSS want2_b sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdclamp_hold1 VSS hold1_b sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdclamp_hold2 VSS hold2_b sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdclamp_late1 VSS window1_r sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdclamp_late2 VSS window2_r sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2

.ends wk_clkgen
