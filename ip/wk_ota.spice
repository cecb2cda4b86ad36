.subckt wk_ota VOUT VSS INP INN OUT IBIAS VIN

* bias from vin once released
* ten native 1/20 units share the pin current at a common source, which holds the pin one vgs
* below vin, 0.22 v at slow_cold and vin 0.45 v. an lvt pmos diode at vin left the host's sink
* 0.06 v there and had too little vsd at fast_hot to be copied
* equal units, because the native model's threshold rises in narrow devices: a 1/20 beside a
* 9/20 carried a fifteenth of the pin current
xbiasvin1 VIN RUN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasvin2 VIN RUN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasvin3 VIN RUN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasvin4 VIN RUN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasvin5 VIN RUN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasvin6 VIN RUN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasvin7 VIN RUN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasvin8 VIN RUN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasvin9 VIN RUN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the tenth unit, about 5 na once released, is the only bias current from vout. its gate stays
* on vin, so while held, with the units off, it takes the whole pin current out of bias. split
* at 5 na in the hold as well, bias sat at the pin with vout at zero, rose above vout on a fast
* ramp and starved the keeper
xbiassplit BIAS VIN IBIAS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias diode
* two 3/20 lvt in series: within 1 mv of an 8/8 diode at 50 na over the corners. single narrow
* devices carry more than their w/l gives
xbias1 BIAS BIAS bias1 VOUT sky130_fd_pr__pfet_01v8_lvt w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58
xbias2 bias1 BIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58
* 8/8 beside it while held, so the whole pin current gives the released vsg
* 1/4 switch: its off leakage at fast_hot lowers the tail by 3%
xholdswitch holdbias HOLDOUT VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholdbias BIAS BIAS holdbias VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* tail
* 6.4/8: eight times the diode's current, about 40 na; the long channel keeps the ratio from
* following the tail's vds
xtail TAIL BIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8 as=1.856 ad=1.856 ps=13.38 pd=13.38

* input pair
* three 18/20 lvt in series a side, w/l 0.3: the high vsg leaves 0.36 v across the pair at
* fast_hot with the lvt sink; a single 6/20 gave 47 db there
* n-well at vout: the body effect lifts the tail where the pair's drain headroom is smallest
xinp1 MIRROR INP inp1 VOUT sky130_fd_pr__pfet_01v8_lvt w=18 l=20 as=5.22 ad=5.22 ps=36.58 pd=36.58
xinp2 inp1 INP inp2 VOUT sky130_fd_pr__pfet_01v8_lvt w=18 l=20 as=5.22 ad=5.22 ps=36.58 pd=36.58
xinp3 inp2 INP TAIL VOUT sky130_fd_pr__pfet_01v8_lvt w=18 l=20 as=5.22 ad=5.22 ps=36.58 pd=36.58
xinn1 OUT INN inn1 VOUT sky130_fd_pr__pfet_01v8_lvt w=18 l=20 as=5.22 ad=5.22 ps=36.58 pd=36.58
xinn2 inn1 INN inn2 VOUT sky130_fd_pr__pfet_01v8_lvt w=18 l=20 as=5.22 ad=5.22 ps=36.58 pd=36.58
xinn3 inn2 INN TAIL VOUT sky130_fd_pr__pfet_01v8_lvt w=18 l=20 as=5.22 ad=5.22 ps=36.58 pd=36.58

* mirror load
* six 0.75/10 in series a side: the inp side only starts to charge the mirror gates near the
* release, and with 1.5/20 devices they took 30 us at slow_cold, in which the ota could lift
* gate but not lower it. 1/20 devices sit so high that the inp side starves near the release.
xdiode1 MIRROR MIRROR diode1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xdiode2 diode1 MIRROR diode2 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xdiode3 diode2 MIRROR diode3 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xdiode4 diode3 MIRROR diode4 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xdiode5 diode4 MIRROR diode5 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xdiode6 diode5 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xload1 OUT MIRROR load1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xload2 load1 MIRROR load2 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xload3 load2 MIRROR load3 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xload4 load3 MIRROR load4 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xload5 load4 MIRROR load5 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xload6 load5 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 as=0.2175 ad=0.2175 ps=2.08 pd=2.08

* miller capacitor
* 33.2 x 33.2 um, 2.2 pf: the closed loop settles with 3 c / gm. 3 pf left the power-up at
* slow_cold creeping back from the release dip, and 1.5 pf overshot by 9% at vin 0.6 v.
xmiller OUT VOUT sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2
* wire-load estimate: 1100 um2 bottom plate of the miller capacitor to substrate
cbottom VOUT VSS 37f

* release sense
* a third branch of the tail with its gate on vref. it outruns the keeper only once the tail
* is established and fb is within about 30 mv of vref, so on a slow ramp the hold lets go just
* below the target. on a fast ramp the pair's gate capacitance lifts fb and the tail alone decides.
* 3/20, half a pair device: a small share follows fb more steeply
xsense RELEASE INN TAIL VOUT sky130_fd_pr__pfet_01v8_lvt w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58

* keeper bias, off once released
* 1.8/20: about 6 na, the sense current with fb 30 mv below vref
xkeepcopy KEEP BIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1.8 l=20 as=0.522 ad=0.522 ps=4.18 pd=4.18
* 1/4: small, so keep follows a fast ramp; larger pairs let the sense win before keep was up
xkeepdiode KEEP KEEP keepsource VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkeepswitch keepsource HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* release pull-down, off once released
xlatch RELEASE HOLD LATCH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkeep LATCH KEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* power-on reset, supplied from vin
* a wide lvt pmos against a long nfet_01v8 keeps por high until vout is about 0.1 v above vin,
* by which time the keeper conducts, so the latch comes up held even when vout rises with vin
xporp POR VOUT VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xporn POR VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xreset RELEASE POR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* hold, supplied from vin
* strong pmos and weak nmos: release must rise well above vin/2 before hold falls. hold drives
* small gates only, so it follows vin at power-up
xinvp HOLD RELEASE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn HOLD RELEASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bias units' gate, supplied from vin
xrunp RUN HOLD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrunn RUN HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* hold level shift to vout
* holdout sits at vout once released, which turns the vin-fed lvt pmos devices below fully off
xshiftp HOLDOUT HOLD VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xshiftn HOLDOUT HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* switch driver, supplied from vin
* 4/0.5 lvt: charges the 0.7 pf of switch gate within 1 us at vin = 0.45 v, slow_cold
xdrivep DRIVE HOLDOUT VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdriven DRIVE HOLDOUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replica feed from vin
* 1.2 mohm: the feed follows vin less than an lvt device would. res_high_po, because the
* res_xhigh_po model gave false operating points once the switch below had opened
xfeedres VIN FEED VSS sky130_fd_pr__res_high_po_0p35 l=1200
* 4/0.5 lvt: leaves the resistor to set the current at vin = 0.45 v
xfeed OUT HOLDOUT FEED VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sink replica and hold switch
* 80/2 lvt, twenty sinks wide: the feed and the miller current of a fast ramp look like a few
* na in the sink
xreplica OUT OUT SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 as=23.2 ad=23.2 ps=160.58 pd=160.58
* two 40/1 lvt in series: on from vin = 0.45 v at slow_cold, and the stack keeps the off leakage,
* which loads out, from costing gain at fast_hot
xswitch1 SOURCE DRIVE switch VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xswitch2 switch DRIVE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
.ends wk_ota
