wattkin cell that sags below 0.3 V and comes back
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

* settled at VIN, then a shadow: the cell falls to 0.25 V in 100 us, stays 100 us and returns in
* 100 us, ending at 350 us
vvin vin_src 0 pwl(0 {vdd} 50u {vdd} 150u 0.25 250u 0.25 350u {vdd})
vref_src vref_src 0 0.4
vload_level load_level 0 {iload}
cload vout 0 100p

.param settled_load={iload}
.include $ROOT/benches/settled.ic

.control
set num_threads=1
save v(vout) v(vin_pin) v(xdut.gate) v(xdut.nw4) v(xdut.xclkgen.rail)
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns. trtol 3: at the default 7
* a 4 ns step flipped a turn latch of the clock generator while its inputs were at rest (note
* "Turn latches flipped by the time step"); KLU wins back part of the cost
option reltol=1e-3 nodedamping=1 trtol=3 klu
let check_from = 450u
let last = 650u
stop when time > $&check_from
tran 5n $&last
.include $ROOT/benches/settle.spice
meas tran vout_sag_min min v(vout) from=50u to=350u
meas tran rail_sag_min min v(xdut.xclkgen.rail) from=50u to=350u
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vout) v(vin_pin) v(xdut.gate) v(xdut.nw4) v(xdut.xclkgen.rail)
echo "period 1e-6" > schedule.txt
echo "ramp 350e-6" >> schedule.txt
echo "stop $&now" >> schedule.txt
echo "window 10e-6" >> schedule.txt
.endc
.end
