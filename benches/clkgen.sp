Wattkin clock generator, booster and phase drivers from power-up

* photovoltaic cell, ramped from 0 so that start-up from VIN alone is shown
vcell cell 0 pwl(0 0 10u {vdd})
rcell cell vin 1k
ccell vin 0 1n
vsupply vin vin_ip 0

* 1 mhz clock at the cell's swing
vsquare square 0 pulse(0 1 0 10n 10n 490n 1u)
bclock clock_src 0 v = v(cell) * v(square)
rclock clock_src clock_meter 1k
vclock clock_meter clk 0

xclkgen clk p1 p2 b1 b2 b1n b2n vin_ip 0 wk_clkgen

* pump stand-in, four flying capacitors a phase
* each top plate is held at 2 VIN through 100 kOhm only while B1 or B2 is up, as the drawn pump's
* boosted switches conduct only inside a window. Held at all times, the stand-in loads a phase
* with 18 uA while the rail is still low and stops the start-up of a clock generator that the
* whole circuit starts. The hold follows the cell so that every node starts at 0 V.
bhold hold 0 v = 2 * v(cell)
vp1 p1 p1_load 0
vp2 p2 p2_load 0
cwire1 p1_load 0 0.1p
cwire2 p2_load 0 0.1p
xc1a t1a p1_load sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08
xc1b t1b p1_load sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08
xc1c t1c p1_load sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08
xc1d t1d p1_load sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08
xc2a t2a p2_load sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08
xc2b t2b p2_load sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08
xc2c t2c p2_load sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08
xc2d t2d p2_load sky130_fd_pr__cap_mim_m3_1 w=38.08 l=38.08
b1a t1a hold i = (v(t1a) - v(hold)) / 100k * (1 + tanh((v(b1) + v(b2) - v(cell)) / 0.05)) / 2
b1b t1b hold i = (v(t1b) - v(hold)) / 100k * (1 + tanh((v(b1) + v(b2) - v(cell)) / 0.05)) / 2
b1c t1c hold i = (v(t1c) - v(hold)) / 100k * (1 + tanh((v(b1) + v(b2) - v(cell)) / 0.05)) / 2
b1d t1d hold i = (v(t1d) - v(hold)) / 100k * (1 + tanh((v(b1) + v(b2) - v(cell)) / 0.05)) / 2
b2a t2a hold i = (v(t2a) - v(hold)) / 100k * (1 + tanh((v(b1) + v(b2) - v(cell)) / 0.05)) / 2
b2b t2b hold i = (v(t2b) - v(hold)) / 100k * (1 + tanh((v(b1) + v(b2) - v(cell)) / 0.05)) / 2
b2c t2c hold i = (v(t2c) - v(hold)) / 100k * (1 + tanh((v(b1) + v(b2) - v(cell)) / 0.05)) / 2
b2d t2d hold i = (v(t2d) - v(hold)) / 100k * (1 + tanh((v(b1) + v(b2) - v(cell)) / 0.05)) / 2
r1a t1a hold 100meg
r1b t1b hold 100meg
r1c t1c hold 100meg
r1d t1d hold 100meg
r2a t2a hold 100meg
r2b t2b hold 100meg
r2c t2c hold 100meg
r2d t2d hold 100meg

* boost stand-in as drawn in the pump: four 5.33 um squares on each B line onto the recharge
* gates, four 9.85 um squares on each BN line onto the transfer gates, the top level's 30 fF a
* line and the extracted pump's wiring, to ground and between the lines. The gate nodes are set
* so that each line takes the charge a step that it takes from the extracted pump at tt (loss
* bench, within 3%).
cwire_b1 b1 0 62f
cwire_b2 b2 0 49f
cwire_b1n b1n 0 53f
cwire_b2n b2n 0 71f
ccouple_b1_b2 b1 b2 32f
ccouple_b2_b1n b2 b1n 35f
ccouple_b1n_b2n b1n b2n 32f
ccouple_b1_b2n b1 b2n 4f
xcgate_b1a b1 gate_b1a sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xcgate_b1b b1 gate_b1b sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xcgate_b1c b1 gate_b1c sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xcgate_b1d b1 gate_b1d sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
cgate_b1a gate_b1a 0 10f
cgate_b1b gate_b1b 0 10f
cgate_b1c gate_b1c 0 10f
cgate_b1d gate_b1d 0 10f
rgate_b1a gate_b1a 0 100meg
rgate_b1b gate_b1b 0 100meg
rgate_b1c gate_b1c 0 100meg
rgate_b1d gate_b1d 0 100meg
xcgate_b2a b2 gate_b2a sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xcgate_b2b b2 gate_b2b sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xcgate_b2c b2 gate_b2c sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xcgate_b2d b2 gate_b2d sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
cgate_b2a gate_b2a 0 10f
cgate_b2b gate_b2b 0 10f
cgate_b2c gate_b2c 0 10f
cgate_b2d gate_b2d 0 10f
rgate_b2a gate_b2a 0 100meg
rgate_b2b gate_b2b 0 100meg
rgate_b2c gate_b2c 0 100meg
rgate_b2d gate_b2d 0 100meg
xcgate_b1na b1n gate_b1na sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgate_b1nb b1n gate_b1nb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgate_b1nc b1n gate_b1nc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgate_b1nd b1n gate_b1nd sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cgate_b1na gate_b1na 0 16f
cgate_b1nb gate_b1nb 0 16f
cgate_b1nc gate_b1nc 0 16f
cgate_b1nd gate_b1nd 0 16f
rgate_b1na gate_b1na 0 100meg
rgate_b1nb gate_b1nb 0 100meg
rgate_b1nc gate_b1nc 0 100meg
rgate_b1nd gate_b1nd 0 100meg
xcgate_b2na b2n gate_b2na sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgate_b2nb b2n gate_b2nb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgate_b2nc b2n gate_b2nc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgate_b2nd b2n gate_b2nd sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cgate_b2na gate_b2na 0 16f
cgate_b2nb gate_b2nb 0 16f
cgate_b2nc gate_b2nc 0 16f
cgate_b2nd gate_b2nd 0 16f
rgate_b2na gate_b2na 0 100meg
rgate_b2nb gate_b2nb 0 100meg
rgate_b2nc gate_b2nc 0 100meg
rgate_b2nd gate_b2nd 0 100meg

.save v(vin) v(clk) v(p1) v(p2) v(b1) v(b2) v(b1n) v(b2n) i(vsupply) i(vclock) i(vp1) i(vp2)
+ v(xclkgen.rail) v(xclkgen.down1) v(xclkgen.down2) v(vin_ip)
+ v(xclkgen.start1) v(xclkgen.start2) v(xclkgen.fly1) v(xclkgen.fly2)
+ v(xclkgen.up_gate1) v(xclkgen.up_gate2) v(xclkgen.kick1) v(xclkgen.kick2)
+ v(xclkgen.clamp_gate1) v(xclkgen.clamp_gate2)

.control
set num_threads=1

* every node starts at 0 V with the cell. At slow_cold the generator first pulses B1 at about
* 41 us (note "The turn latch's clear at the lowest rail"), so the bench runs 60 us
tran 1n 60.5u 0 1n uic

* the last whole period, 59 to 60 us
let t0 = 59u
let t1 = 60u
meas tran vin_avg avg v(vin) from=$&t0 to=$&t1 > /dev/null
let half = vin_avg / 2
let low = vin_avg * 0.1
let high = vin_avg * 0.9
meas tran rail_avg avg v(xclkgen.rail) from=$&t0 to=$&t1 > /dev/null
echo "rail_v = $&rail_avg"

* start-up, taken as the first B1 pulse above 1.5 VIN
let boost_level = vin_avg * 1.5
let t_started = -1
meas tran t_started when v(b1)=$&boost_level rise=1 > /dev/null
if t_started > 0
  let start_us = t_started * 1e6
  echo "start_us = $&start_us"
end

* swings
foreach line p1 p2
  meas tran top max v($line) from=$&t0 to=$&t1 > /dev/null
  meas tran bottom min v($line) from=$&t0 to=$&t1 > /dev/null
  let swing = top - bottom
  echo "{$line}_swing_v = $&swing"
end
meas tran b1_top max v(b1) from=$&t0 to=$&t1 > /dev/null
meas tran b1_bottom min v(b1) from=$&t0 to=$&t1 > /dev/null
meas tran b2_top max v(b2) from=$&t0 to=$&t1 > /dev/null
meas tran b2_bottom min v(b2) from=$&t0 to=$&t1 > /dev/null
meas tran b1n_top max v(b1n) from=$&t0 to=$&t1 > /dev/null
meas tran b1n_bottom min v(b1n) from=$&t0 to=$&t1 > /dev/null
meas tran b2n_top max v(b2n) from=$&t0 to=$&t1 > /dev/null
meas tran b2n_bottom min v(b2n) from=$&t0 to=$&t1 > /dev/null
let b1_swing = b1_top - b1_bottom
let b2_swing = b2_top - b2_bottom
let b1n_swing = b1n_top - b1n_bottom
let b2n_swing = b2n_top - b2n_bottom
echo "b1_swing_v = $&b1_swing"
echo "b2_swing_v = $&b2_swing"
echo "b1n_swing_v = $&b1n_swing"
echo "b2n_swing_v = $&b2n_swing"
let b_swing_min = b1_swing
if b2_swing < b_swing_min
  let b_swing_min = b2_swing
end
if b1n_swing < b_swing_min
  let b_swing_min = b1n_swing
end
if b2n_swing < b_swing_min
  let b_swing_min = b2n_swing
end
let b_ratio = b_swing_min / vin_avg
echo "b_swing_min_vin = $&b_ratio"

* phase crossings of half VIN, in order
let t_p2_fall = -1
let t_p1_rise = -1
let t_p1_fall = -1
let t_p2_rise = -1
let t_p2_fall_next = -1
let t_p1_rise_next = -1
let t_start = t0 - 100n
meas tran t_p2_fall when v(p2)=$&half fall=1 td=$&t_start > /dev/null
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
  meas tran t_p2_fall_next when v(p2)=$&half fall=1 td=$&t_p2_rise > /dev/null
end
if t_p2_fall_next > 0
  meas tran t_p1_rise_next when v(p1)=$&half rise=1 td=$&t_p2_fall_next > /dev/null
end

if t_p1_rise_next > 0
  let dead_rise = (t_p1_rise - t_p2_fall) * 1e9
  let dead_fall = (t_p2_rise - t_p1_fall) * 1e9
  let dead = dead_rise
  if dead_fall < dead
    let dead = dead_fall
  end
  echo "dead_time_rise_ns = $&dead_rise"
  echo "dead_time_fall_ns = $&dead_fall"
  echo "dead_time_ns = $&dead"

* final nmos gate over the low time of its phase
  let from_gate = t_p1_fall + 20n
  let to_gate = t_p1_rise_next - 20n
  meas tran gate1_low min v(xclkgen.down1) from=$&from_gate to=$&to_gate > /dev/null
  let from_gate = t_p2_fall + 20n
  let to_gate = t_p2_rise - 20n
  meas tran gate2_low min v(xclkgen.down2) from=$&from_gate to=$&to_gate > /dev/null
  let gate_low = gate1_low
  if gate2_low < gate_low
    let gate_low = gate2_low
  end
  let gate_ratio = gate_low / vin_avg
  echo "down_gate_v = $&gate_low"
  echo "down_gate_vin = $&gate_ratio"

* edges and margins of each phase and its two boosted lines
  let margin_min = 1e9
  let margins_found = 1
  foreach k 1 2
    if $k = 1
      let t_up = t_p1_rise
      let b_low = b1_bottom + 0.1 * b1_swing
      let b_high = b1_bottom + 0.9 * b1_swing
      let bn_low = b1n_bottom + 0.1 * b1n_swing
      let bn_high = b1n_bottom + 0.9 * b1n_swing
    else
      let t_up = t_p2_rise
      let b_low = b2_bottom + 0.1 * b2_swing
      let b_high = b2_bottom + 0.9 * b2_swing
      let bn_low = b2n_bottom + 0.1 * b2n_swing
      let bn_high = b2n_bottom + 0.9 * b2n_swing
    end
    let t_before = t_up - 50n
    let tp10r = -1
    let tp90r = -1
    let tp90f = -1
    let tp10f = -1
    let tb10r = -1
    let tb90r = -1
    let tb90f = -1
    let tb10f = -1
    let tbn90f = -1
    let tbn10f = -1
    let tbn10r = -1
    let tbn90r = -1
    meas tran tp10r when v(p$k)=$&low rise=1 td=$&t_before > /dev/null
    meas tran tp90r when v(p$k)=$&high rise=1 td=$&t_before > /dev/null
    meas tran tp90f when v(p$k)=$&high fall=1 td=$&t_up > /dev/null
    meas tran tp10f when v(p$k)=$&low fall=1 td=$&t_up > /dev/null
    meas tran tb10r when v(b$k)=$&b_low rise=1 td=$&t_before > /dev/null
    meas tran tb90r when v(b$k)=$&b_high rise=1 td=$&t_before > /dev/null
    if tb90r > 0
      meas tran tb90f when v(b$k)=$&b_high fall=1 td=$&tb90r > /dev/null
      meas tran tb10f when v(b$k)=$&b_low fall=1 td=$&tb90r > /dev/null
    end
    meas tran tbn90f when v(b{$k}n)=$&bn_high fall=1 td=$&t_before > /dev/null
    meas tran tbn10f when v(b{$k}n)=$&bn_low fall=1 td=$&t_before > /dev/null
    if tbn10f > 0
      meas tran tbn10r when v(b{$k}n)=$&bn_low rise=1 td=$&tbn10f > /dev/null
      meas tran tbn90r when v(b{$k}n)=$&bn_high rise=1 td=$&tbn10f > /dev/null
    end
    if tp10f > 0 and tb10f > 0 and tbn90r > 0
      let p_rise = (tp90r - tp10r) * 1e9
      let p_fall = (tp10f - tp90f) * 1e9
      let b_rise = (tb90r - tb10r) * 1e9
      let b_fall = (tb10f - tb90f) * 1e9
      let bn_fall = (tbn10f - tbn90f) * 1e9
      let bn_rise = (tbn90r - tbn10r) * 1e9
      let b_width = (tb10f - tb10r) * 1e9
      let m_b_rise = (tb10r - tp90r) * 1e9
      let m_b_fall = (tp90f - tb10f) * 1e9
      let m_bn_fall = (tbn90f - tp90r) * 1e9
      let m_bn_rise = (tp90f - tbn90r) * 1e9
      echo "p{$k}_rise_ns = $&p_rise"
      echo "p{$k}_fall_ns = $&p_fall"
      echo "b{$k}_rise_ns = $&b_rise"
      echo "b{$k}_fall_ns = $&b_fall"
      echo "b{$k}n_fall_ns = $&bn_fall"
      echo "b{$k}n_rise_ns = $&bn_rise"
      echo "b{$k}_high_ns = $&b_width"
      echo "b{$k}_rise_margin_ns = $&m_b_rise"
      echo "b{$k}_fall_margin_ns = $&m_b_fall"
      echo "b{$k}n_fall_margin_ns = $&m_bn_fall"
      echo "b{$k}n_rise_margin_ns = $&m_bn_rise"
      if m_b_rise < margin_min
        let margin_min = m_b_rise
      end
      if m_b_fall < margin_min
        let margin_min = m_b_fall
      end
      if m_bn_fall < margin_min
        let margin_min = m_bn_fall
      end
      if m_bn_rise < margin_min
        let margin_min = m_bn_rise
      end
    else
      let margins_found = 0
    end
  end
  if margins_found > 0
    echo "b_margin_min_ns = $&margin_min"
  end
end

* power over the period, charge into the flying capacitors taken out at pin voltage
let p_pin = v(vin) * i(vsupply) + v(clk) * i(vclock)
let p_pump = v(vin) * ((i(vp1) + abs(i(vp1))) + (i(vp2) + abs(i(vp2)))) / 2
meas tran pin_avg avg p_pin from=$&t0 to=$&t1 > /dev/null
meas tran pump_avg avg p_pump from=$&t0 to=$&t1 > /dev/null
let power = (pin_avg - pump_avg) * 1e6
let pump_power = pump_avg * 1e6
echo "power_uw = $&power"
echo "pump_charge_uw = $&pump_power"

* largest voltage across a device over the whole run, start-up included
let across = v(xclkgen.rail)
let stress = across
let across = v(xclkgen.start1)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(xclkgen.start2)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(xclkgen.fly1)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(xclkgen.fly2)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(xclkgen.clamp_gate1) - v(vin_ip)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(xclkgen.clamp_gate2) - v(vin_ip)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(vin_ip) - v(xclkgen.up_gate1)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(vin_ip) - v(xclkgen.up_gate2)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(xclkgen.kick1) - v(xclkgen.up_gate1)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(xclkgen.kick2) - v(xclkgen.up_gate2)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(xclkgen.rail) - v(xclkgen.up_gate1)
let stress = (stress + across + abs(stress - across)) / 2
let across = v(xclkgen.rail) - v(xclkgen.up_gate2)
let stress = (stress + across + abs(stress - across)) / 2
let stress_max = maximum(stress)
echo "vmax_device_v = $&stress_max"
.endc

.end
