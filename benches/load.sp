wattkin load step from a settled state
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 {vdd}
vref_src vref_src 0 0.4
vload_level load_level 0 dc 0
cload vout 0 100p

.param settled_load=0
.include $ROOT/benches/settled.ic

* latest time of the load step; a corner whose loop starts further from the written state sets
* its own in the corner's params
.param step_latest=75u
.csparam step_latest={step_latest}

.control
set num_threads=1
save v(vout) v(xdut.fb) v(vref_pin) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
* the loop's own nodes, for the notes; the measurement does not read them
save v(xdut.gate) v(xdut.nw4) v(xdut.xclkgen.rail)
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns. trtol 3: at the default 7
* a 4 ns step flipped a turn latch of the clock generator while its inputs were at rest (note
* "Turn latches flipped by the time step"); KLU wins back part of the cost
option reltol=1e-3 nodedamping=1 trtol=3 klu

* no load until settled, from 40 us and at most until step_latest, then 1 uA until settled again,
* up to 225 us after the step
let check_from = 40u
let last = step_latest
let run_end = step_latest + 225u
stop when time > $&check_from
tran 5n $&run_end
.include $ROOT/benches/settle.spice
let step_time = now
alter vload_level dc=1u
delete all
let check_from = step_time + 40u
let last = step_time + 225u
stop when time > $&check_from
resume
.include $ROOT/benches/settle.spice

set wr_singlescale
set wr_vecnames
wrdata load.txt v(vout) v(xdut.fb) v(vref_pin) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter) v(xdut.gate) v(xdut.nw4) v(xdut.xclkgen.rail)
echo "period 1e-6" > schedule.txt
echo "step $&step_time" >> schedule.txt
echo "stop $&now" >> schedule.txt
echo "window 10e-6" >> schedule.txt
echo "iload 1e-6" >> schedule.txt
.endc
.end
