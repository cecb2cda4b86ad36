wattkin load step from a settled state
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 {vdd}
vref_src vref_src 0 0.4
vload_level load_level 0 pwl(0 0 100u 0 100.1u 1u)
cload vout 0 100p

.include $ROOT/benches/settled.ic

.control
set num_threads=1
save v(vout) v(xdut.fb) v(vref_pin) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
* the clock generator's edges dominate the cpu time; 1e-3 moved vout by 0.2 mV at tt
option reltol=1e-3
tran 5n 300u
set wr_singlescale
set wr_vecnames
wrdata load.txt v(vout) v(xdut.fb) v(vref_pin) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
echo "period 1e-6" > schedule.txt
echo "step 100e-6" >> schedule.txt
echo "stop 300e-6" >> schedule.txt
echo "window 10e-6" >> schedule.txt
echo "iload 1e-6" >> schedule.txt
.endc
.end
