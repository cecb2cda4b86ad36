wk_ota gain, tail headroom and start-up hold

* supplies
* the transient starts from zero with vin and vout rising together. vout then climbs at
* 60 mv/us to 0.7 v, rests, climbs to the target at 3 mv/us and stays there for the supply
* current. it dips to 1.0 v for 20 us, steps to 3% above the target, falls to zero and climbs
* again at 100 mv/us.
vin vinsource 0 dc {vdd} pwl(0 0 1u {vdd})
rvin vinsource vin 100
vout vout 0 dc 1.2 pwl(0 0 1u {vdd} {1u + (0.7 - vdd)*16.67u} 0.7 16u 0.7 183u 1.2 208u 1.2 209u 1.0 228u 1.0 229u 1.236 243u 1.236 253u 0 259u 0 271u 1.2 273u 1.2)
vsupply vout voutota 0

* reference through its source impedance
* in the operating points the servo sets the reference for 1 ua in the sink copy; it is off in
* the sweeps and the transient
vref refwave 0 dc 0.4
bservo refsource refwave v = v(servo)*1e4*(-i(vsink) - 1u)
vservo servo 0 dc 1 pwl(0 0 1u 0)
* hold is pulled low with the servo, because an operating point can otherwise settle on the
* latch's balance point with the hold half engaged
bhold xota.hold 0 i = v(servo)*v(xota.hold)*1e-4
rref refsource inn 10k

* feedback divider at code 4
xdivider vout fb 0 vout 0 0 wk_divider

* bias sink, the harness's nfet mirror from an ideal reference
iref 0 reference 50n
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiassink biasdrain reference 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
vibias ibias biasdrain 0

xota voutota 0 fb inn out ibias vin wk_ota

* copy of the pump's sink, drain near the stage-4 well
xsink sinkdrain out 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
vsink sinkdrain 0 0.7

.save v(refsource) v(vin) v(out) v(vout) v(xota.tail) v(xota.hold) v(ibias) i(vsupply) i(vibias) i(vin) i(vsink)
.save @c.xota.xmiller.c1[i] @m.xota.xbiassplit.msky130_fd_pr__nfet_05v0_nvt[id] @m.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1

* gain at 1.2 v, from a short sweep around the servo's reference
op
let center = v(refsource)
let gate_at = v(out)
let vsd_at = v(xota.tail) - v(out)
echo "ota_gate_v = $&gate_at"
echo "pair_vsd_v = $&vsd_at"
let low = center - 20u
let high = center + 20u
alter vservo dc=0
dc vref $&low $&high 5u
let slope = -deriv(v(out))
let gain = slope[4]
if gain > 0
  let gain_db = 20*log10(gain)
  echo "ota_gain_db = $&gain_db"
end

* tail headroom at 1.14 v
alter vservo dc=1
alter vout dc=1.14
op
let tail_vds = v(vout) - v(xota.tail)
let tail_na = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let pin_v = v(ibias)
let pin_na = abs(i(vibias))*1e9
echo "tail_vds_v = $&tail_vds"
echo "tail_current_na = $&tail_na"
echo "ibias_pin_v = $&pin_v"
echo "ibias_pin_na = $&pin_na"

* start-up hold from zero
tran 100n 273u uic
let isink = -i(vsink)
* out drifts in open loop, so the current that the miller capacitor returns to vout is added back
let supply = i(vsupply) + @c.xota.xmiller.c1[i]
* the pin current less the split from vout is the bias branch's current from vin, which is
* taken out so that hold_vin_na stays the hold's own
let bias_vin = abs(i(vibias)) - abs(@m.xota.xbiassplit.msky130_fd_pr__nfet_05v0_nvt[id])
let vin_supply = abs(i(vin)) - bias_vin
meas tran vin_level avg v(vin) from=2u to=3u
let half_vin = vin_level/2
meas tran ramp_a find isink when v(vout)=0.7 rise=1 from=259u
meas tran held_a avg isink from=14u to=16u
meas tran held_v avg v(out) from=14u to=16u
meas tran release_vout find v(vout) when v(xota.hold)=$&half_vin fall=1
meas tran release_t when v(xota.hold)=$&half_vin fall=1
meas tran release_gate find v(out) at=release_t
meas tran gate_min min v(out) from=release_t to=183u
let after_t = release_t + 1u
meas tran hold_after max v(xota.hold) from=$&after_t to=243u
meas tran supply_a avg supply from=198u to=208u
meas tran vin_a avg vin_supply from=198u to=208u
meas tran bias_vin_a avg bias_vin from=198u to=208u
meas tran gate_start find v(out) at=229u
meas tran gate_end find v(out) at=239u
meas tran rearm min v(xota.hold) from=257u to=259u
meas tran fast_vout find v(vout) when v(xota.hold)=$&half_vin fall=1 from=259u
if held_a > 0
  let held_na = held_a*1e9
  let ramp_na = ramp_a*1e9
  echo "hold_v = $&held_v"
  echo "hold_sink_na = $&held_na"
  echo "hold_ramp_sink_na = $&ramp_na"
end
if release_vout > 0
  let supply_na = abs(supply_a)*1e9
  let vin_na = vin_a*1e9
  let bias_vin_na = bias_vin_a*1e9
  let slew = (gate_end - gate_start)/10u*1e-3
  echo "hold_release_v = $&release_vout"
  echo "release_gate_v = $&release_gate"
  echo "release_gate_min_v = $&gate_min"
  echo "hold_after_v = $&hold_after"
  echo "ota_supply_na = $&supply_na"
  echo "hold_vin_na = $&vin_na"
  echo "bias_vin_na = $&bias_vin_na"
  echo "gate_slew_mv_per_us = $&slew"
  echo "hold_rearm_v = $&rearm"
end
if fast_vout > 0
  echo "hold_release_fast_v = $&fast_vout"
end
.endc

.end
