wattkin load step from a settled state
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 {vdd}
vref_src vref_src 0 0.4
vload_level load_level 0 pwl(0 0 75u 0 75.1u 1u)
cload vout 0 100p

.param settled_load=0
.include $ROOT/benches/settled.ic

.control
set num_threads=1
save v(vout) v(xdut.fb) v(vref_pin) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
* the loop's own nodes, for the notes; the measurement does not read them
save v(xdut.gate) v(xdut.nw4) v(xdut.xclkgen.rail)
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns
option reltol=1e-3 nodedamping=1
let check_from = 115u
let last = 300u
stop when time > $&check_from
tran 5n $&last
.include $ROOT/benches/settle.spice
set wr_singlescale
set wr_vecnames
wrdata load.txt v(vout) v(xdut.fb) v(vref_pin) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter) v(xdut.gate) v(xdut.nw4) v(xdut.xclkgen.rail)
echo "period 1e-6" > schedule.txt
echo "step 75e-6" >> schedule.txt
echo "stop $&now" >> schedule.txt
echo "window 10e-6" >> schedule.txt
echo "iload 1e-6" >> schedule.txt
.endc
.end
