Wattkin two-phase clock generator and drivers

* cell source impedance
vcell cell 0 {vdd}
rcell cell vin 1k
ccell vin 0 1n
vsupply vin vin_ip 0

* 1 mhz clock at cell swing
vclk clk_src 0 pulse(0 {vdd} 0 10n 10n 490n 1u)
rclk clk_src clk 1k

xclkgen clk p1 p2 vin_ip 0 wk_clkgen

* pump stand-in, four flying capacitors a phase
vhold hold 0 {2*vdd}
vp1 p1 p1_load 0
vp2 p2 p2_load 0
cwire1 p1_load 0 0.1p
cwire2 p2_load 0 0.1p
xc1a t1a p1_load sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
xc1b t1b p1_load sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
xc1c t1c p1_load sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
xc1d t1d p1_load sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
xc2a t2a p2_load sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
xc2b t2b p2_load sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
xc2c t2c p2_load sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
xc2d t2d p2_load sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
r1a t1a hold 100k
r1b t1b hold 100k
r1c t1c hold 100k
r1d t1d hold 100k
r2a t2a hold 100k
r2b t2b hold 100k
r2c t2c hold 100k
r2d t2d hold 100k

.save v(vin) v(p1) v(p2) i(vsupply) i(vp1) i(vp2)

.control
set num_threads=1
tran 0.5n 10u 0 1n

* levels from the pin voltage over the last period
meas tran vin_avg avg v(vin) from=9u to=10u > /dev/null
let half = vin_avg / 2
let low = vin_avg * 0.1
let high = vin_avg * 0.9

* phase swings, which show a phase that never crosses half the pin voltage
meas tran p1_max max v(p1) from=9u to=10u > /dev/null
meas tran p1_min min v(p1) from=9u to=10u > /dev/null
meas tran p2_max max v(p2) from=9u to=10u > /dev/null
meas tran p2_min min v(p2) from=9u to=10u > /dev/null
let p1_swing = p1_max - p1_min
let p2_swing = p2_max - p2_min
echo "p1_swing_v = $&p1_swing"
echo "p2_swing_v = $&p2_swing"

* edges in the last period, in order
let t_p2_fall = -1
let t_p1_rise = -1
let t_p1_fall = -1
let t_p2_rise = -1
meas tran t_p2_fall when v(p2)=$&half fall=1 td=9u > /dev/null
if t_p2_fall > 0
  meas tran t_p1_rise when v(p1)=$&half rise=1 td=$&t_p2_fall > /dev/null
end
if t_p1_rise > 0
  meas tran t_p1_fall when v(p1)=$&half fall=1 td=$&t_p1_rise > /dev/null
end
if t_p1_fall > 0
  meas tran t_p2_rise when v(p2)=$&half rise=1 td=$&t_p1_fall > /dev/null
end

if t_p2_rise > 0
  let dead_rise = (t_p1_rise - t_p2_fall) * 1e9
  let dead_fall = (t_p2_rise - t_p1_fall) * 1e9
  let dead = dead_rise
  if dead_fall < dead_rise
    let dead = dead_fall
  end
  let p1_high = (t_p1_fall - t_p1_rise) * 1e9
  echo "dead_time_rise_ns = $&dead_rise"
  echo "dead_time_fall_ns = $&dead_fall"
  echo "dead_time_ns = $&dead"
  echo "p1_high_ns = $&p1_high"
end

* 10 to 90 percent edges, each from its own window, only once all four crossings are found
if t_p2_rise > 0
  let t_start = t_p2_fall - 100n
  let t_mid = t_p1_fall - 100n
  let p1_rise = -1
  let p1_fall = -1
  let p2_rise = -1
  let p2_fall = -1
  meas tran p1_rise trig v(p1) val=$&low rise=1 td=$&t_start targ v(p1) val=$&high rise=1 td=$&t_start > /dev/null
  meas tran p2_fall trig v(p2) val=$&high fall=1 td=$&t_start targ v(p2) val=$&low fall=1 td=$&t_start > /dev/null
  meas tran p1_fall trig v(p1) val=$&high fall=1 td=$&t_mid targ v(p1) val=$&low fall=1 td=$&t_mid > /dev/null
  meas tran p2_rise trig v(p2) val=$&low rise=1 td=$&t_mid targ v(p2) val=$&high rise=1 td=$&t_mid > /dev/null
  if p1_rise > 0
    let p1_rise_ns = p1_rise * 1e9
    echo "p1_rise_ns = $&p1_rise_ns"
  end
  if p1_fall > 0
    let p1_fall_ns = p1_fall * 1e9
    echo "p1_fall_ns = $&p1_fall_ns"
  end
  if p2_rise > 0
    let p2_rise_ns = p2_rise * 1e9
    echo "p2_rise_ns = $&p2_rise_ns"
  end
  if p2_fall > 0
    let p2_fall_ns = p2_fall * 1e9
    echo "p2_fall_ns = $&p2_fall_ns"
  end
end

* power over one whole period, pumping charge taken out at pin voltage
let p_pin = v(vin) * i(vsupply)
let p_pump = v(vin) * ((i(vp1) + abs(i(vp1))) + (i(vp2) + abs(i(vp2)))) / 2
meas tran pin_avg avg p_pin from=9u to=10u > /dev/null
meas tran pump_avg avg p_pump from=9u to=10u > /dev/null
let power = (pin_avg - pump_avg) * 1e6
let pump_power = pump_avg * 1e6
echo "power_uw = $&power"
echo "pump_charge_uw = $&pump_power"

* driver drop and on-resistance mid-phase, pull-up on p1 and pull-down on p2
if t_p2_rise > 0
  let t_up = (t_p1_rise + t_p1_fall) / 2
  let t_down = (t_p2_fall + t_p2_rise) / 2
  meas tran vin_up find v(vin) at=$&t_up > /dev/null
  meas tran p1_up find v(p1) at=$&t_up > /dev/null
  meas tran i_up find i(vp1) at=$&t_up > /dev/null
  meas tran p2_down find v(p2) at=$&t_down > /dev/null
  meas tran i_down find i(vp2) at=$&t_down > /dev/null
  let drop_up = (vin_up - p1_up) * 1e3
  let drop_down = p2_down * 1e3
  let ron_up = (vin_up - p1_up) / i_up / 1e3
  let ron_down = p2_down / (-i_down) / 1e3
  let drop = drop_up
  if drop_down > drop_up
    let drop = drop_down
  end
  let ron = ron_up
  if ron_down > ron_up
    let ron = ron_down
  end
  let rc = ron * 14
  echo "driver_drop_mv = $&drop"
  echo "driver_ron_up_kohm = $&ron_up"
  echo "driver_ron_down_kohm = $&ron_down"
  echo "driver_rc_ns = $&rc"
end
.endc

.end
