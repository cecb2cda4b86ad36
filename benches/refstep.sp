wattkin reference step
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 {vdd}
vref_src vref_src 0 dc 0.4
vload_level load_level 0 {iload}
cload vout 0 {cload}

.param settled_load={iload}
.include $ROOT/benches/settled.ic

.control
set num_threads=1
save v(vout) v(xdut.gate)
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns. trtol 3: at the default 7
* a 4 ns step flipped a turn latch of the clock generator while its inputs were at rest (note
* "Turn latches flipped by the time step"); KLU wins back part of the cost
option reltol=1e-3 nodedamping=1 trtol=3 klu

* 1% up once settled, from 40 us and at most until 75 us, then on until settled again, from 40 us
* and at most 100 us after the step (the loaded runs at tt and slow_cold still moved 1 mV at 55 us)
let check_from = 40u
let last = 75u
stop when time > $&check_from
tran 5n 180u
.include $ROOT/benches/settle.spice
let step_time = now
alter vref_src dc=0.404
delete all
let check_from = step_time + 40u
let last = step_time + 100u
stop when time > $&check_from
resume
.include $ROOT/benches/settle.spice
set wr_singlescale
set wr_vecnames
wrdata refstep.txt v(vout)
echo "period 1e-6" > schedule.txt
echo "step $&step_time" >> schedule.txt
echo "stop $&now" >> schedule.txt
echo "window 10e-6" >> schedule.txt
.endc
.end
