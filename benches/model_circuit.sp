wattkin steady state at 1 uA for the model comparison
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 {vdd}
vref_src vref_src 0 0.4
vload_level load_level 0 1u
cload vout 0 100p

.param settled_load=1u
.include $ROOT/benches/settled.ic

.control
set num_threads=1
save v(vout) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns. trtol 3: at the default 7
* a 4 ns step flipped a turn latch of the clock generator while its inputs were at rest (note
* "Turn latches flipped by the time step"); KLU wins back part of the cost
option reltol=1e-3 nodedamping=1 trtol=3 klu
tran 5n 100u
set wr_singlescale
set wr_vecnames
wrdata circuit.txt v(vout) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
.endc
.end
