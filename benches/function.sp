wattkin function from power-up
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 pwl(0 0 10u {vdd})
vref_src vref_src 0 0.4
vload_level load_level 0 {iload}
cload vout 0 100p

.control
set num_threads=1
save v(vout) v(xdut.gate) v(xdut.nw4)
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns. trtol 3: at the default 7
* a 4 ns step flipped a turn latch of the clock generator while its inputs were at rest (note
* "Turn latches flipped by the time step"); KLU wins back part of the cost
option reltol=1e-3 nodedamping=1 trtol=3 klu
let check_from = 150u
let last = 300u
stop when time > $&check_from
tran 5n $&last uic
.include $ROOT/benches/settle.spice
set wr_singlescale
set wr_vecnames
wrdata function.txt v(vout) v(xdut.gate) v(xdut.nw4)
echo "period 1e-6" > schedule.txt
echo "ramp 10e-6" >> schedule.txt
echo "stop $&now" >> schedule.txt
echo "window 10e-6" >> schedule.txt
.endc
.end
