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
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns
option reltol=1e-3 nodedamping=1

* 1% up once settled, from 40 us and at most until 75 us, then 55 us of response
let check_from = 40u
let last = 75u
stop when time > $&check_from
tran 5n 145u
.include $ROOT/benches/settle.spice
let step_time = now
alter vref_src dc=0.404
delete all
let stop_time = step_time + 55u
stop when time > $&stop_time
resume
let now = time[length(time) - 1]
set wr_singlescale
set wr_vecnames
wrdata refstep.txt v(vout)
echo "period 1e-6" > schedule.txt
echo "step $&step_time" >> schedule.txt
echo "stop $&now" >> schedule.txt
echo "window 10e-6" >> schedule.txt
.endc
.end
