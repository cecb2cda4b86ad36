wattkin reference step
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 {vdd}
vref_src vref_src 0 pwl(0 0.4 100u 0.4 100.1u 0.404)
vload_level load_level 0 {iload}
cload vout 0 {cload}

.include $ROOT/benches/settled.ic

.control
set num_threads=1
save v(vout)
* the clock generator's edges dominate the cpu time; 1e-3 moved vout by 0.2 mV at tt. Steps of
* 10 ns ran away at fast_hot (rail at 12 V after 85 us), so the step stays at 5 ns. nodedamping
* keeps newton steps from flinging the clock generator's poly ends
option reltol=1e-3 nodedamping=1
tran 5n 170u
set wr_singlescale
set wr_vecnames
wrdata refstep.txt v(vout)
echo "period 1e-6" > schedule.txt
echo "step 100e-6" >> schedule.txt
echo "stop 170e-6" >> schedule.txt
echo "window 10e-6" >> schedule.txt
.endc
.end
