wattkin start-up on a vin step
.include $ROOT/ip/wattkin.spice
.include $ROOT/benches/harness.spice

vvin vin_src 0 pwl(0 0 1u {vdd})
vref_src vref_src 0 0.4
vload_level load_level 0 0
cload vout 0 20p

.control
set num_threads=1
save v(vout) v(vin_pin) v(xdut.p1) v(xdut.p2) v(xdut.gate) v(xdut.nw4) v(xdut.x4a) v(xdut.x4b)
tran 5n 300u uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout)
wrdata stress.txt v(vout) v(vin_pin) v(xdut.p1) v(xdut.p2) v(xdut.gate) v(xdut.nw4) v(xdut.x4a) v(xdut.x4b)
echo "period 1e-6" > schedule.txt
echo "step 0" >> schedule.txt
echo "stop 300e-6" >> schedule.txt
echo "window 10e-6" >> schedule.txt
.endc
.end
