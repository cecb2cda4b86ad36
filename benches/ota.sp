wk_ota gain, tail headroom and start-up hold

* supplies
vin vinsource 0 {vdd}
rvin vinsource vin 100
vout vout 0 dc 1.2 pwl(0 0 1u 0 21u 1.2 40u 1.2)
vsupply vout voutota 0

* reference through its source impedance
vref refsource 0 0.4
rref refsource inn 10k

* feedback divider at code 4
xdivider vout fb 0 vout 0 0 wk_divider

* bias sink, nfet mirror from an ideal reference
iref 0 reference 50n
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbiassink biasdrain reference 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vibias ibias biasdrain 0

xota voutota 0 fb inn out ibias vin wk_ota

* sink nmos of the pump, drain held near the stage-4 well
xsink sinkdrain out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vsink sinkdrain 0 0.8

.save v(refsource) v(vin) v(out) v(vout) v(xota.tail) v(xota.hold) i(vsupply) i(vibias) i(vin) i(vsink)

.control
set num_threads=1

* gain at 1.2 v, reference swept around the divider output
* a coarse sweep finds the point and a fine one takes the slope, because the stacked devices need gmin stepping at each point
dc vref 0.38 0.42 0.5m
let isink = -i(vsink)
meas dc coarse find v(refsource) when isink=1u
let low = coarse - 0.5m
let high = coarse + 0.5m
dc vref $&low $&high 10u
let isink = -i(vsink)
let slope = -deriv(v(out))
let supply = abs(i(vsupply))
meas dc gate_v find v(out) when isink=1u
meas dc gain find slope when isink=1u
meas dc supply_a find supply when isink=1u
if gain > 0
  let gain_db = 20*log10(gain)
  let supply_na = supply_a*1e9
  echo "ota_gate_v = $&gate_v"
  echo "ota_gain_db = $&gain_db"
  echo "ota_supply_na = $&supply_na"
end

* tail headroom at 1.14 v
alter vout dc=1.14
dc vref 0.36 0.42 0.5m
let isink = -i(vsink)
meas dc coarse find v(refsource) when isink=1u
let low = coarse - 0.5m
let high = coarse + 0.5m
dc vref $&low $&high 10u
let isink = -i(vsink)
let tail_vds = v(vout) - v(xota.tail)
let tail_i = abs(i(vsupply)) - abs(i(vibias))
meas dc vds_at find tail_vds when isink=1u
meas dc tail_at find tail_i when isink=1u
if vds_at > 0
  let tail_na = tail_at*1e9
  echo "tail_vds_v = $&vds_at"
  echo "tail_current_na = $&tail_na"
end

* start-up hold, vout ramped at 60 mv/us
tran 100n 40u
meas tran held find v(out) when v(vout)=0.8 rise=1
meas tran vin_level avg v(vin) from=0 to=1u
let release_level = vin_level/2
meas tran release_vout find v(vout) when v(xota.hold)=$&release_level fall=1
meas tran vin_current avg i(vin) from=35u to=40u
if held > 0
  echo "hold_v = $&held"
end
if release_vout > 0
  let vin_na = abs(vin_current)*1e9
  echo "hold_release_v = $&release_vout"
  echo "hold_vin_na = $&vin_na"
end
.endc

.end
