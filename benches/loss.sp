wattkin loss line: clock generator, booster and pump with the output held

.include $ROOT/benches/source.spice

vvin vin_src 0 {vdd}
vhold vout_src 0 1.2
vout_meter vout_src vout 0
xclkgen clk_pin p1 p2 b1 b2 b1n b2n vin_pin 0 wk_clkgen
xpump vin_pin p1 p2 b1 b2 b1n b2n 0 vout x4a x4b nw4 0 wk_pump
xpnp x4a x4b nw4 0 wk_pnp

* top-level wire loads of the boosted phases
cwire_b1 b1 0 30f
cwire_b2 b2 0 30f
cwire_b1n b1n 0 30f
cwire_b2n b2n 0 30f

* stage levels of the settled pump, and the clock generator in its dead time with its rail near
* the settled 1.9 VIN: left free, the operating point finds a false state with the rail below
* ground and the cell pulled to 0.05 V; every node beside a poly resistor is pinned (see settled.ic)
.ic v(xpump.v1)={vdd + (1.2 - vdd) / 4} v(xpump.v2)={vdd + (1.2 - vdd) / 2} v(xpump.v3)={vdd + 3 * (1.2 - vdd) / 4}
+ v(xclkgen.rail)={1.9 * vdd}
+ v(p1)=0 v(p2)=0 v(xclkgen.up_gate1)={vdd} v(xclkgen.up_gate2)={vdd}
+ v(xclkgen.want1)=0 v(xclkgen.want2)=0 v(xclkgen.want1_b)=0 v(xclkgen.want2_b)=0
+ v(xclkgen.hold1)={1.9 * vdd} v(xclkgen.hold2)={1.9 * vdd}
+ v(xclkgen.hold1_b)={1.9 * vdd} v(xclkgen.hold2_b)={1.9 * vdd}
+ v(xclkgen.window1)=0 v(xclkgen.window2)=0 v(xclkgen.window1_b)=0 v(xclkgen.window2_b)=0
+ v(xclkgen.window1_r)=0 v(xclkgen.window2_r)=0
+ v(b1)=0 v(b2)=0 v(b1n)={1.9 * vdd} v(b2n)={1.9 * vdd}

.control
set num_threads=1
save v(vin_pin) i(vin_meter) v(clk_pin) i(vclk_meter) i(vout_meter)
tran 2n 40u
let p_in = v(vin_pin) * i(vin_meter) + v(clk_pin) * i(vclk_meter)
let i_out = -i(vout_meter)
meas tran pin_last avg p_in from=32u to=40u
meas tran pin_prior avg p_in from=24u to=32u
meas tran iout_last avg i_out from=32u to=40u
meas tran iout_prior avg i_out from=24u to=32u
meas tran vin_last avg v(vin_pin) from=32u to=40u

* settled: input power and output current within 2% from one window to the next
let moved_p = abs(pin_last - pin_prior) / pin_last
let moved_i = abs(iout_last - iout_prior) / iout_last
if moved_p < 0.02 and moved_i < 0.02 and iout_last > 0
  let loss = (pin_last - 5 * vin_last * iout_last) * 1e6
  let out_ua = iout_last * 1e6
  let in_uw = pin_last * 1e6
  echo "loss_uw = $&loss"
  echo "loss_out_ua = $&out_ua"
  echo "loss_in_uw = $&in_uw"
else
  echo "loss: not settled (input power moved $&moved_p, output current $&moved_i)"
end
.endc
.end
