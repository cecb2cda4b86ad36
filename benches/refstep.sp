wattkin reference step
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 {vdd}
vref_src vref_src 0 pwl(0 0.4 75u 0.4 75.1u 0.404)
vload_level load_level 0 {iload}
cload vout 0 {cload}

.param settled_load={iload}
.include $ROOT/benches/settled.ic

.control
set num_threads=1
save v(vout)
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns
option reltol=1e-3 nodedamping=1
tran 5n 145u
set wr_singlescale
set wr_vecnames
wrdata refstep.txt v(vout)
echo "period 1e-6" > schedule.txt
echo "step 75e-6" >> schedule.txt
echo "stop 145e-6" >> schedule.txt
echo "window 10e-6" >> schedule.txt
.endc
.end
