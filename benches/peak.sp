wattkin efficiency at the best points of the model's map
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/peak_points.sp

.param point_vin=0.5 point_load=1.5u
vvin vin_src 0 {point_vin}
vref_src vref_src 0 0.4
vload_level load_level 0 {point_load}
cload vout 0 100p

.include $ROOT/benches/settled.ic
.param settled_vin={point_vin} settled_load={point_load}

.control
set num_threads=1
save v(vout) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
* reltol 1e-3 for cpu time; 10 ns steps ran away at fast_hot, so 5 ns. trtol 3: at the default 7
* a 4 ns step flipped a turn latch of the clock generator while its inputs were at rest (note
* "Turn latches flipped by the time step"); KLU wins back part of the cost
option reltol=1e-3 nodedamping=1 trtol=3 klu
set wr_singlescale
set wr_vecnames
echo "period 1e-6" > schedule.txt
echo "stop 150e-6" >> schedule.txt
echo "window 10e-6" >> schedule.txt
echo "* point vin load" > points.txt
foreach index $peak_index
  alterparam point_vin = $peak_vin[$index]
  alterparam point_load = $peak_load[$index]
  reset
  tran 5n 150u
  wrdata peak_{$index}.txt v(vout) v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vload_meter)
  echo "$index $peak_vin[$index] $peak_load[$index]" >> points.txt
end
.endc
.end
