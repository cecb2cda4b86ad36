Wattkin pump block: capacity, open-loop output and well-current multiplication

.param vin_level={vdd} hold_level=1.2 nw4_start=1.3 release_time=3u
.param load_level=0 keep_level=1 sink_level=0 replica_level=0.5u

* photovoltaic cell
vsrc vin_src 0 dc {vin_level}
rcell vin_src vin_cell 1k
ccell vin_cell 0 1n
vin_meter vin_cell vin_pin 0

* phase drive
vphase1 phase1 0 pulse(0 1 0 20n 20n 440n 1u)
vphase2 phase2 0 pulse(0 1 500n 20n 20n 440n 1u)
bdrive1 drive1 0 v = v(vin_src) * v(phase1)
bdrive2 drive2 0 v = v(vin_src) * v(phase2)
rdrive1 drive1 p1 2k
rdrive2 drive2 p2 2k

* sink gate, a diode-connected copy of the sink fed by the bench
ireplica 0 replica_gate dc {replica_level}
xreplica replica_gate replica_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
bgate gate_src 0 v = v(replica_gate) * {sink_level}
rgate gate_src gate 10k

* pump and pnp
vss_meter vss_pin 0 0
xpump vin_pin p1 p2 gate vout x4a x4b nw4 vss_pin wk_pump
xpnp x4a x4b nw4 0 wk_pnp

* output: 100 pF, load, and a hold released at release_time unless keep_level is 1
cload vout 0 100p
iload_bench vout 0 dc {load_level}
vhold_level hold_src 0 dc {hold_level}
vhold_meter vout hold_node 0
bhold hold_node 0 i = (v(hold_node) - v(hold_src)) * max({keep_level}, u({release_time} - time))

* operating point near the answer
.ic v(xpump.v1)={vin_level + (hold_level - vin_level) / 4}
+ v(xpump.v2)={vin_level + (hold_level - vin_level) / 2}
+ v(xpump.v3)={vin_level + 3 * (hold_level - vin_level) / 4}
+ v(xpump.x1a)={vin_level} v(xpump.x1b)={vin_level}
+ v(xpump.x2a)={vin_level + (hold_level - vin_level) / 4} v(xpump.x2b)={vin_level + (hold_level - vin_level) / 4}
+ v(xpump.x3a)={vin_level + (hold_level - vin_level) / 2} v(xpump.x3b)={vin_level + (hold_level - vin_level) / 2}
+ v(x4a)={vin_level + 3 * (hold_level - vin_level) / 4} v(x4b)={vin_level + 3 * (hold_level - vin_level) / 4}
+ v(nw4)={nw4_start} v(vout)={hold_level}

.options method=gear
.save i(vhold_meter) i(vss_meter) v(vout) v(nw4) v(gate)

.csparam vdd_point={vdd}

.control
set num_threads=1
setplot const
let vdd_now = vdd_point
let period = 1u
let span = 4
let run_time = 24u

* points: vdd held at 1.2 V and at a second level, vdd open, vdd with the sink at 0.5 and 1.5 uA,
* 0.45 V held, second level and open, 0.5 V held
let point_vin = vector(9)
let point_vin[0] = vdd_now
let point_vin[1] = vdd_now
let point_vin[2] = vdd_now
let point_vin[3] = vdd_now
let point_vin[4] = vdd_now
let point_vin[5] = 0.45
let point_vin[6] = 0.45
let point_vin[7] = 0.45
let point_vin[8] = 0.5
let point_kind = vector(9)
let point_kind[0] = 0
let point_kind[1] = 1
let point_kind[2] = 2
let point_kind[3] = 3
let point_kind[4] = 4
let point_kind[5] = 0
let point_kind[6] = 1
let point_kind[7] = 2
let point_kind[8] = 0

let out_ua = vector(9) * 0
let vout_v = vector(9) * 0
let nw4_v = vector(9) * 0
let sink_ua = vector(9) * 0
let gate_v = vector(9) * 0
let hold_v = vector(9) * 0
let settled = vector(9) * 0

let n = 0
while n < 9
  let vin_now = point_vin[n]
  let kind = point_kind[n]
  let base = n - kind

* a point already run at vdd is copied, not run again
  let copy = -1
  if n >= 5
    if abs(vin_now - vdd_now) < 1m
      let copy = n - 5
    end
  end
  if n = 8
    if abs(vin_now - vdd_now) < 1m
      let copy = 0
    end
  end

* an open-loop point below the input has no answer: the pump cannot carry the load at all
  let unreachable = 0
  if kind = 2
    let slope = (out_ua[base + 1] - out_ua[base]) / (hold_v[base + 1] - hold_v[base])
    if (hold_v[base] + (1.2 - out_ua[base]) / slope) < vin_now
      let unreachable = 1
    end
  end

  if unreachable
    let settled[n] = 0
    echo "point $&n: no output above the input carries 1.2 uA"
  else
  if copy >= 0
    let out_ua[n] = out_ua[copy]
    let vout_v[n] = vout_v[copy]
    let nw4_v[n] = nw4_v[copy]
    let sink_ua[n] = sink_ua[copy]
    let gate_v[n] = gate_v[copy]
    let hold_v[n] = hold_v[copy]
    let settled[n] = settled[copy]
  else
    let hold_now = 1.2
    let keep_now = 1
    let load_now = 0
    let sink_now = 0
    let replica_now = 0.5u
    let nw4_now = 1.3

* second level about 1 MOhm away along the expected load line
    if kind = 1
      let hold_now = 1.2 + (out_ua[base] - 1.2) * 1
      if abs(hold_now - 1.2) < 0.05
        let hold_now = 1.25
      end
      let hold_now = max(min(hold_now, 2.2), 0.8)
      let nw4_now = hold_now + 0.1
    end

* open loop starts on the line through the two held levels
    if kind = 2
      let slope = (out_ua[base + 1] - out_ua[base]) / (hold_v[base + 1] - hold_v[base])
      let hold_now = hold_v[base] + (1.2 - out_ua[base]) / slope
      let keep_now = 0
      let load_now = 1.2u
      let nw4_now = hold_now + 0.1
    end
    if kind = 3
      let sink_now = 1
      let nw4_now = 1.2
    end
    if kind = 4
      let sink_now = 1
      let replica_now = 1.5u
      let nw4_now = 1.2
    end

    alterparam vin_level = $&vin_now
    alterparam hold_level = $&hold_now
    alterparam keep_level = $&keep_now
    alterparam load_level = $&load_now
    alterparam sink_level = $&sink_now
    alterparam replica_level = $&replica_now
    alterparam nw4_start = $&nw4_now
    reset
    tran 2n $&run_time

    let last_end = run_time
    let last_start = run_time - span * period
    let prior_start = run_time - 2 * span * period
    meas tran i_last avg i(vhold_meter) from=$&last_start to=$&last_end
    meas tran i_prior avg i(vhold_meter) from=$&prior_start to=$&last_start
    meas tran v_last avg v(vout) from=$&last_start to=$&last_end
    meas tran v_prior avg v(vout) from=$&prior_start to=$&last_start
    meas tran n_last avg v(nw4) from=$&last_start to=$&last_end
    meas tran s_last avg i(vss_meter) from=$&last_start to=$&last_end
    meas tran s_prior avg i(vss_meter) from=$&prior_start to=$&last_start
    meas tran g_last avg v(gate) from=$&last_start to=$&last_end

    set run_plot = $curplot
    set text_i_last = "$&i_last"
    set text_i_prior = "$&i_prior"
    set text_v_last = "$&v_last"
    set text_v_prior = "$&v_prior"
    set text_s_last = "$&s_last"
    set text_s_prior = "$&s_prior"
    set text_n_last = "$&n_last"
    set text_g_last = "$&g_last"
    setplot const
    let i_last = $text_i_last
    let i_prior = $text_i_prior
    let v_last = $text_v_last
    let v_prior = $text_v_prior
    let s_last = $text_s_last
    let s_prior = $text_s_prior
    let out_ua[n] = i_last * 1e6
    let vout_v[n] = v_last
    let nw4_v[n] = $text_n_last
    let sink_ua[n] = s_last * 1e6
    let gate_v[n] = $text_g_last
    let hold_v[n] = hold_now

* settled: held current within 2% and 5 nA, open output within 1 mV, window to window
    let settled[n] = 0
    if kind = 2
      if abs(v_last - v_prior) < 1m
        let settled[n] = 1
      end
    else
      if abs(i_last - i_prior) < (0.02 * abs(i_last) + 5n)
        let settled[n] = 1
      end
      if kind > 2
        if abs(s_last - s_prior) > (0.02 * abs(s_last) + 5n)
          let settled[n] = 0
        end
      end
    end
    destroy $run_plot
    let shown_settled = settled[n]
    echo "point $&n: vin $&vin_now, hold $&hold_now, out $&i_last (prior $&i_prior), vout $&v_last (prior $&v_prior), nw4 $text_n_last, sink $&s_last, gate $text_g_last, settled $&shown_settled"
  end
  end
  let n = n + 1
end

* figures
if settled[5]
  let figure = out_ua[5]
  echo "pump_capacity_ua_045 = $&figure"
  let figure = nw4_v[5]
  echo "nw4_capacity_045_v = $&figure"
end
if settled[7]
  let figure = vout_v[7]
  echo "pump_open_v_045 = $&figure"
  let figure = nw4_v[7]
  echo "nw4_open_045_v = $&figure"
end
if settled[8]
  let figure = out_ua[8]
  echo "pump_capacity_ua_050 = $&figure"
  let figure = nw4_v[8]
  echo "nw4_capacity_050_v = $&figure"
end
if settled[0]
  let figure = out_ua[0]
  echo "pump_capacity_ua_vdd = $&figure"
  let figure = nw4_v[0]
  echo "nw4_capacity_vdd_v = $&figure"
end
if settled[2]
  let figure = vout_v[2]
  echo "pump_open_v_vdd = $&figure"
  let figure = nw4_v[2]
  echo "nw4_open_vdd_v = $&figure"
end
if settled[0] * settled[1]
  let r_out = (hold_v[1] - hold_v[0]) / (out_ua[0] - out_ua[1])
  echo "r_out_mohm = $&r_out"
end

* well-current multiplication against the held point with the sink off
if settled[0] * settled[3]
  let mult_05 = (out_ua[0] - out_ua[3]) / sink_ua[3]
  echo "well_mult_05u = $&mult_05"
  let figure = gate_v[3]
  echo "gate_05u_v = $&figure"
  let figure = sink_ua[3]
  echo "sink_05u_ua = $&figure"
  let figure = nw4_v[3]
  echo "nw4_05u_v = $&figure"
end
if settled[0] * settled[4]
  let mult_15 = (out_ua[0] - out_ua[4]) / sink_ua[4]
  echo "well_mult_15u = $&mult_15"
  let figure = gate_v[4]
  echo "gate_15u_v = $&figure"
  let figure = sink_ua[4]
  echo "sink_15u_ua = $&figure"
  let figure = nw4_v[4]
  echo "nw4_15u_v = $&figure"
end

* g at 0.5 uA from the exponential through the two sink points, since the sink is in weak inversion
if settled[3] * settled[4]
  let slope_v = (gate_v[4] - gate_v[3]) / ln(sink_ua[4] / sink_ua[3])
  let sink_g = sink_ua[3] / slope_v
  echo "sink_g_us = $&sink_g"
end
.endc

.end
