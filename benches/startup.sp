wattkin start-up on a vin step
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 pwl(0 0 1u {vdd})
vref_src vref_src 0 0.4
vload_level load_level 0 0
cload vout 0 20p

.save v(vout) v(vin_pin) v(xdut.b1) v(xdut.b1n) v(xdut.b2) v(xdut.b2n) v(xdut.gate) v(xdut.nw4)
+ v(xdut.p1) v(xdut.p2) v(xdut.x4a) v(xdut.x4b) v(xdut.xclkgen.rail) v(xdut.xpump.gn1a)
+ v(xdut.xpump.gn1b) v(xdut.xpump.gn2a) v(xdut.xpump.gn2b) v(xdut.xpump.gn3a) v(xdut.xpump.gn3b)
+ v(xdut.xpump.gn4a) v(xdut.xpump.gn4b) v(xdut.xpump.gp1a) v(xdut.xpump.gp1b) v(xdut.xpump.gp2a)
+ v(xdut.xpump.gp2b) v(xdut.xpump.gp3a) v(xdut.xpump.gp3b) v(xdut.xpump.gp4a) v(xdut.xpump.gp4b)
+ v(xdut.xpump.v1) v(xdut.xpump.v2) v(xdut.xpump.v3) v(xdut.xpump.vaux) v(xdut.xpump.x1a)
+ v(xdut.xpump.x1b) v(xdut.xpump.x2a) v(xdut.xpump.x2b) v(xdut.xpump.x3a) v(xdut.xpump.x3b)
+ v(xdut.xpump.xauxa) v(xdut.xpump.xauxb)

.control
set num_threads=1
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns. trtol 3: at the default 7
* a 4 ns step flipped a turn latch of the clock generator while its inputs were at rest (note
* "Turn latches flipped by the time step"); KLU wins back part of the cost
option reltol=1e-3 nodedamping=1 trtol=3 klu
let check_from = 130u
let last = 250u
stop when time > $&check_from
tran 5n $&last uic
.include $ROOT/benches/settle.spice
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout)
wrdata stress.txt v(vout) v(vin_pin) v(xdut.b1) v(xdut.b1n) v(xdut.b2) v(xdut.b2n) v(xdut.gate) v(xdut.nw4) v(xdut.p1) v(xdut.p2) v(xdut.x4a) v(xdut.x4b) v(xdut.xclkgen.rail) v(xdut.xpump.gn1a) v(xdut.xpump.gn1b) v(xdut.xpump.gn2a) v(xdut.xpump.gn2b) v(xdut.xpump.gn3a) v(xdut.xpump.gn3b) v(xdut.xpump.gn4a) v(xdut.xpump.gn4b) v(xdut.xpump.gp1a) v(xdut.xpump.gp1b) v(xdut.xpump.gp2a) v(xdut.xpump.gp2b) v(xdut.xpump.gp3a) v(xdut.xpump.gp3b) v(xdut.xpump.gp4a) v(xdut.xpump.gp4b) v(xdut.xpump.v1) v(xdut.xpump.v2) v(xdut.xpump.v3) v(xdut.xpump.vaux) v(xdut.xpump.x1a) v(xdut.xpump.x1b) v(xdut.xpump.x2a) v(xdut.xpump.x2b) v(xdut.xpump.x3a) v(xdut.xpump.x3b) v(xdut.xpump.xauxa) v(xdut.xpump.xauxb)
* device terminal pairs, from benches/stress_pairs.py
shell cp $ROOT/benches/startup_pairs.txt pairs.txt
echo "period 1e-6" > schedule.txt
echo "step 0" >> schedule.txt
echo "stop $&now" >> schedule.txt
echo "window 10e-6" >> schedule.txt
.endc
.end
