wattkin efficiency near full load
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 {vdd}
vref_src vref_src 0 0.4
vload_level load_level 0 1.5u
cload vout 0 100p

.include $ROOT/benches/settled.ic

.control
set num_threads=1
save v(vout) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
* the clock generator's edges dominate the cpu time; 1e-3 moved vout by 0.2 mV at tt. Steps of
* 10 ns ran away at fast_hot (rail at 12 V after 85 us), so the step stays at 5 ns. nodedamping
* keeps newton steps from flinging the clock generator's poly ends
option reltol=1e-3 nodedamping=1
tran 5n 150u
set wr_singlescale
set wr_vecnames
wrdata peak.txt v(vout) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
echo "period 1e-6" > schedule.txt
echo "stop 150e-6" >> schedule.txt
echo "window 10e-6" >> schedule.txt
.endc
.end
