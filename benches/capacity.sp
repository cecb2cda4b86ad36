Wattkin pump capacity in the whole circuit, sink off, output held at 1.2 V
.include $ROOT/benches/source.spice

vvin vin_src 0 {vdd}
vref_src vref_src 0 0.4

* reference
rref vref_src vref_pin 10k

* bias sink, an nmos mirror fed by the 50 na bench current
ibias_ref 0 bias_gate 50n
xbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbias_out ibias_pin bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* load at zero, so the hold takes what is left
vload_level load_level 0 0
vload_meter vout load_node 0
bload load_node 0 i = v(load_level) * (1 - exp(-v(load_node) / 0.05))

* output held at 1.2 V
vhold hold_src 0 1.2
vhold_meter hold_src vout 0

* blocks as in the top level, each VOUT through its own meter, trim code 4
vpump_meter vout pump_vout 0
vota_meter vout ota_vout 0
vdivider_meter vout divider_vout 0
xclkgen clk_pin p1 p2 b1 b2 b1n b2n vin_pin 0 wk_clkgen
xpump vin_pin p1 p2 b1 b2 b1n b2n gate pump_vout x4a x4b nw4 0 wk_pump
xpnp x4a x4b nw4 0 wk_pnp
xota ota_vout 0 fb vref_pin gate ibias_pin vin_pin wk_ota
xdivider divider_vout fb 0 vout 0 0 wk_divider

* top-level wire loads
cwire_b1 b1 0 30f
cwire_b2 b2 0 30f
cwire_b1n b1n 0 30f
cwire_b2n b2n 0 30f
cwire_vout vout 0 60f
cwire_gate gate 0 15f
cwire_fb fb 0 15f
cwire_clk clk_pin 0 10f

* sink off
* the ota still drives GATE, and what it sinks there is counted at its VOUT meter
vgate_pull gate 0 0

* settled state with the sink off
* the clock generator is pinned in its dead time with its rail near 1.8 VIN and every node beside
* a poly resistor defined, because a free operating point can fling a hold node far enough that
* the poly model turns negative and the run pulls the cell to ground (see settled.ic)
.ic v(nw4)=1.3 v(xpump.vaux)=1.5
+ v(xpump.v1)={vdd + (1.2 - vdd) / 4} v(xpump.v2)={vdd + (1.2 - vdd) / 2}
+ v(xpump.v3)={vdd + 3 * (1.2 - vdd) / 4}
+ v(xota.hold)=0 v(xota.drive)=0 v(xota.holdout)=1.2 v(xota.release)=0.9
+ v(xclkgen.rail)={1.8 * vdd}
+ v(p1)=0 v(p2)=0 v(xclkgen.up_gate1)={vdd} v(xclkgen.up_gate2)={vdd}
+ v(xclkgen.want1)=0 v(xclkgen.want2)=0 v(xclkgen.want1_b)=0 v(xclkgen.want2_b)=0
+ v(xclkgen.hold1)={1.8 * vdd} v(xclkgen.hold2)={1.8 * vdd}
+ v(xclkgen.hold1_b)={1.8 * vdd} v(xclkgen.hold2_b)={1.8 * vdd}
+ v(xclkgen.window1)=0 v(xclkgen.window2)=0 v(xclkgen.window1_b)=0 v(xclkgen.window2_b)=0
+ v(xclkgen.window1_r)=0 v(xclkgen.window2_r)=0
+ v(b1)=0 v(b2)=0 v(b1n)={1.8 * vdd} v(b2n)={1.8 * vdd}

.control
set num_threads=1
save i(vhold_meter) i(vpump_meter) i(vota_meter) i(vdivider_meter) v(vin_pin)
* reltol 1e-3 and 5 ns steps for cpu time, within 0.03% of reltol 1e-4 and 2 ns steps; trtol 3
* and KLU as in the other whole-circuit benches (note "Turn latches flipped by the time step")
option reltol=1e-3 trtol=3 klu
tran 5n 32u

let circuit = -i(vhold_meter)
let pump = -i(vpump_meter)
let regulator = i(vota_meter) + i(vdivider_meter)
meas tran circuit_last avg circuit from=24u to=32u > /dev/null
meas tran circuit_prior avg circuit from=16u to=24u > /dev/null
meas tran pump_last avg pump from=24u to=32u > /dev/null
meas tran pump_prior avg pump from=16u to=24u > /dev/null
meas tran regulator_last avg regulator from=24u to=32u > /dev/null
meas tran regulator_prior avg regulator from=16u to=24u > /dev/null
meas tran vin_last avg v(vin_pin) from=24u to=32u > /dev/null

* settled: each current within 0.5% and 2 nA from one window of eight periods to the next
let moved_circuit = abs(circuit_last - circuit_prior)
let moved_pump = abs(pump_last - pump_prior)
let moved_regulator = abs(regulator_last - regulator_prior)
let settled = 1
if moved_circuit > (5m * abs(circuit_last) + 2n)
  let settled = 0
end
if moved_pump > (5m * abs(pump_last) + 2n)
  let settled = 0
end
if moved_regulator > (5m * abs(regulator_last) + 2n)
  let settled = 0
end

if settled
  let figure = circuit_last * 1e6
  echo "circuit_load_ua = $&figure"
  let figure = pump_last * 1e6
  echo "circuit_pump_ua = $&figure"
  let figure = regulator_last * 1e6
  echo "regulator_ua = $&figure"
  echo "capacity_vin_pin_v = $&vin_last"
else
  echo "capacity: not settled (load moved $&moved_circuit A, pump $&moved_pump A, regulator $&moved_regulator A)"
end
.endc
.end
