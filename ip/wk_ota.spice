.subckt wk_ota VOUT VSS INP INN OUT IBIAS VIN

* bias and tail
* 4/4 lvt: a pfet_01v8 diode left the bias sink at 0.18 v, tt
xbias IBIAS IBIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail TAIL IBIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input pair
* three 16/20 lvt in series a side: a single 20 um device gave about 42 db
* n-well at vout: the body effect lifts the tail at fast_hot, where the pair's drain headroom is smallest
xinp1 MIRROR INP inp1 VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinp2 inp1 INP inp2 VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinp3 inp2 INP TAIL VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinn1 OUT INN inn1 VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinn2 inn1 INN inn2 VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinn3 inn2 INN TAIL VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=20 as=4.64 ad=4.64 ps=32.58 pd=32.58

* mirror load
* five 2.5/20 in series a side: narrow long nfet has the highest early voltage, and four gave 49.97 db at tt
xdiode1 MIRROR MIRROR diode1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58
xdiode2 diode1 MIRROR diode2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58
xdiode3 diode2 MIRROR diode3 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58
xdiode4 diode3 MIRROR diode4 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58
xdiode5 diode4 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58
xload1 OUT MIRROR load1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58
xload2 load1 MIRROR load2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58
xload3 load2 MIRROR load3 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58
xload4 load3 MIRROR load4 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58
xload5 load4 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 as=0.725 ad=0.725 ps=5.58 pd=5.58

* miller capacitor
* 38.7 x 38.7 um, 3 pf: the closed loop settles with 3 c / gm, and 12 pf let the power-up
* crawl for over 150 us after the release; a 1% reference step still shows under 1% overshoot
xmiller OUT VOUT sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
* wire-load estimate: 1500 um2 bottom plate of the miller capacitor to substrate
cbottom VOUT VSS 50f

* release sense
* copy of the tail through a weak replica of one input device, so the release waits for the pair's headroom
xcopy COPY IBIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 0.42/8: weaker than the pair, releases after the tail is established
xsense RELEASE INN COPY VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 0.5/20: weak pull-down held on from vin, so the hold always comes up engaged at power-up.
* a pull-down gated by hold made a latch whose power-up state followed the parasitics.
xpulldown RELEASE VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* hold control, supplied from vin
* minimum size: only drives the switch gate
xinvp HOLD RELEASE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvn HOLD RELEASE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* replica bias from vin
* 1/1 lvt: feeds the replica only while vin sits above the held level; off once release is at vout
xfeed OUT RELEASE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sink replica and hold switch
* 20/2: ten sinks wide, so 0.7 uA of miller current looks like 70 na in the sink
xreplica OUT OUT SOURCE VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* 40/0.5 lvt: carries 0.8 uA with vgs = vin = 0.45 v at slow_cold
xswitch SOURCE HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
.ends wk_ota
