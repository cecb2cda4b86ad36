Wattkin pump block: capacity, open-loop output, well-current multiplication and switch drive

.param vin_level={vdd} hold_level=1.2 nw4_start=1.3 release_time=3u
.param load_level=0 keep_level=1 sink_level=0 replica_level=0.5u stop_time=1

* photovoltaic cell
vsrc vin_src 0 dc {vin_level}
rcell vin_src vin_cell 1k
ccell vin_cell 0 1n
vin_meter vin_cell vin_pin 0

* phase drive, stopped in the dead time after P1 at stop_time
vphase1 phase1 0 pulse(0 1 0 20n 20n 440n 1u)
vphase2 phase2 0 pulse(0 1 500n 20n 20n 440n 1u)
brun run 0 v = u({stop_time} - time)
bdrive1 drive1 0 v = v(vin_src) * v(phase1) * v(run)
bdrive2 drive2 0 v = v(vin_src) * v(phase2) * v(run)
rdrive1 drive1 p1 2k
rdrive2 drive2 p2 2k

* boosted phases at the booster's least swing, 1.8 VIN
vboost1 boost1 0 pulse(0 1 40n 20n 20n 360n 1u)
vboost2 boost2 0 pulse(0 1 540n 20n 20n 360n 1u)
bboost1 boost1_src 0 v = 1.8 * v(vin_src) * v(boost1) * v(run)
bboost2 boost2_src 0 v = 1.8 * v(vin_src) * v(boost2) * v(run)
bboost1n boost1n_src 0 v = 1.8 * v(vin_src) * (1 - v(boost1) * v(run))
bboost2n boost2n_src 0 v = 1.8 * v(vin_src) * (1 - v(boost2) * v(run))
rboost1 boost1_src b1 5k
rboost2 boost2_src b2 5k
rboost1n boost1n_src b1n 5k
rboost2n boost2n_src b2n 5k

* sink gate, a diode-connected copy of the sink fed by the bench
ireplica 0 replica_gate dc {replica_level}
xreplica replica_gate replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
bgate gate_src 0 v = v(replica_gate) * {sink_level}
rgate gate_src gate 10k

* pump and pnp
* the pnp is never drawn, so it stands beside the extracted pump as its schematic
.include $ROOT/ip/wk_pnp.spice
vss_meter vss_pin 0 0
xpump vin_pin p1 p2 b1 b2 b1n b2n gate vout x4a x4b nw4 vss_pin wk_pump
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
+ v(xpump.vaux)={hold_level + 0.3} v(nw4)={nw4_start} v(vout)={hold_level}

.options method=gear
.save i(vhold_meter) i(vss_meter) v(vout) v(nw4) v(gate) v(vin_pin) v(xpump.v1) v(xpump.v2) v(xpump.v3)
+ v(xpump.vaux) v(xpump.x1a) v(xpump.x1b) v(xpump.x2a) v(xpump.x2b) v(xpump.x3a) v(xpump.x3b) v(x4a) v(x4b)
+ v(xpump.gn1a) v(xpump.gn1b) v(xpump.gn2a) v(xpump.gn2b) v(xpump.gn3a) v(xpump.gn3b) v(xpump.gn4a) v(xpump.gn4b)
+ v(xpump.gp1a) v(xpump.gp1b) v(xpump.gp2a) v(xpump.gp2b) v(xpump.gp3a) v(xpump.gp3b) v(xpump.gp4a) v(xpump.gp4b)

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
let aux_v = vector(9) * 0
let settled = vector(9) * 0
let backward_ua = 0
let backward_done = 0
let nmos_drive = 10
let pmos_drive = 10
let nmos_off = -10
let pmos_off = -10
let drive_done = 0

let n = 0
while n < 9
  let vin_now = point_vin[n]
  let kind = point_kind[n]
  let base = n - kind
  let low_vin = 0
  if abs(vin_now - 0.45) < 1m
    let low_vin = 1
  end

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
    let aux_v[n] = aux_v[copy]
    let settled[n] = settled[copy]
  else
    let hold_now = 1.2
    let keep_now = 1
    let load_now = 0
    let sink_now = 0
    let replica_now = 0.5u
    let nw4_now = 1.3
    let stop_now = 1
    let end_time = run_time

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

* backward current: the held run at VIN 0.45 V goes on with every phase stopped in the dead time
* after P1 (P1, P2, B1, B2 low, B1N, B2N high), and the mean current drawn from VOUT at 1.2 V is
* taken from 0.5 to 2.5 us after the stop
    if kind = 0
      if low_vin
        let stop_now = run_time + 490n
        let end_time = stop_now + 2.5u
      end
    end

    alterparam vin_level = $&vin_now
    alterparam hold_level = $&hold_now
    alterparam keep_level = $&keep_now
    alterparam load_level = $&load_now
    alterparam sink_level = $&sink_now
    alterparam replica_level = $&replica_now
    alterparam nw4_start = $&nw4_now
    alterparam stop_time = $&stop_now
    reset
    tran 2n $&end_time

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
    let aux_over = v(xpump.vaux) - v(vout)
    meas tran a_last avg aux_over from=$&last_start to=$&last_end

    set run_plot = $curplot
    set text_i_last = "$&i_last"
    set text_i_prior = "$&i_prior"
    set text_v_last = "$&v_last"
    set text_v_prior = "$&v_prior"
    set text_s_last = "$&s_last"
    set text_s_prior = "$&s_prior"
    set text_n_last = "$&n_last"
    set text_g_last = "$&g_last"
    set text_a_last = "$&a_last"

    if stop_now < 1
      let back_start = stop_now + 0.5u
      let back_end = stop_now + 2.5u
      meas tran i_back avg i(vhold_meter) from=$&back_start to=$&back_end
      set text_back = "$&i_back"
      setplot const
      let backward_ua = -$text_back * 1e6
      let backward_done = 1
      setplot $run_plot
    end

* switch drive in the last period of the open point at VIN 0.45 V
* On-drive is read just before the boost edge that ends each conduction. Off-drive is the worst
* over the B window of the half period in which the switch blocks, and an off pfet is judged from
* its stage output, so pmos_off_bias_v is the least that a gate stands above that output.
    if kind = 2
      if low_vin
        let t0 = run_time - period
        let end_first = t0 + 415n
        let end_second = t0 + 915n
        let first_start = t0 + 40n
        let first_end = t0 + 460n
        let second_start = t0 + 540n
        let second_end = t0 + 960n
        let dn_1a = v(xpump.gn1a) - v(vin_pin)
        let dn_1b = v(xpump.gn1b) - v(vin_pin)
        let dn_2a = v(xpump.gn2a) - v(xpump.v1)
        let dn_2b = v(xpump.gn2b) - v(xpump.v1)
        let dn_3a = v(xpump.gn3a) - v(xpump.v2)
        let dn_3b = v(xpump.gn3b) - v(xpump.v2)
        let dn_4a = v(xpump.gn4a) - v(xpump.v3)
        let dn_4b = v(xpump.gn4b) - v(xpump.v3)
        let dp_1a = v(xpump.x1a) - v(xpump.gp1a)
        let dp_1b = v(xpump.x1b) - v(xpump.gp1b)
        let dp_2a = v(xpump.x2a) - v(xpump.gp2a)
        let dp_2b = v(xpump.x2b) - v(xpump.gp2b)
        let dp_3a = v(xpump.x3a) - v(xpump.gp3a)
        let dp_3b = v(xpump.x3b) - v(xpump.gp3b)
        let dp_4a = v(x4a) - v(xpump.gp4a)
        let dp_4b = v(x4b) - v(xpump.gp4b)
        let bp_1a = v(xpump.v1) - v(xpump.gp1a)
        let bp_1b = v(xpump.v1) - v(xpump.gp1b)
        let bp_2a = v(xpump.v2) - v(xpump.gp2a)
        let bp_2b = v(xpump.v2) - v(xpump.gp2b)
        let bp_3a = v(xpump.v3) - v(xpump.gp3a)
        let bp_3b = v(xpump.v3) - v(xpump.gp3b)
        let bp_4a = v(vout) - v(xpump.gp4a)
        let bp_4b = v(vout) - v(xpump.gp4b)

* nodes on P1 transfer in the first half period and recharge in the second
        foreach node 1a 2b 3a 4b
          meas tran d_n find dn_$node at=$&end_second
          meas tran d_p find dp_$node at=$&end_first
          meas tran o_n max dn_$node from=$&first_start to=$&first_end
          meas tran o_p max bp_$node from=$&second_start to=$&second_end
          set text_dn = "$&d_n"
          set text_dp = "$&d_p"
          set text_on = "$&o_n"
          set text_op = "$&o_p"
          setplot const
          let nmos_drive = min(nmos_drive, $text_dn)
          let pmos_drive = min(pmos_drive, $text_dp)
          let nmos_off = max(nmos_off, $text_on)
          let pmos_off = max(pmos_off, $text_op)
          setplot $run_plot
        end
        foreach node 1b 2a 3b 4a
          meas tran d_n find dn_$node at=$&end_first
          meas tran d_p find dp_$node at=$&end_second
          meas tran o_n max dn_$node from=$&second_start to=$&second_end
          meas tran o_p max bp_$node from=$&first_start to=$&first_end
          set text_dn = "$&d_n"
          set text_dp = "$&d_p"
          set text_on = "$&o_n"
          set text_op = "$&o_p"
          setplot const
          let nmos_drive = min(nmos_drive, $text_dn)
          let pmos_drive = min(pmos_drive, $text_dp)
          let nmos_off = max(nmos_off, $text_on)
          let pmos_off = max(pmos_off, $text_op)
          setplot $run_plot
        end
        setplot const
        let drive_done = 1
        setplot $run_plot
      end
    end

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
    let aux_v[n] = $text_a_last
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
    echo "point $&n: vin $&vin_now, hold $&hold_now, out $&i_last (prior $&i_prior), vout $&v_last (prior $&v_prior), nw4 $text_n_last, sink $&s_last, gate $text_g_last, vaux over vout $text_a_last, settled $&shown_settled"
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

* rest level of the stage-4 keepers, the lower of the held and open points at VIN 0.45 V
let aux_low = 10
if settled[5]
  let aux_low = aux_v[5]
end
if settled[7]
  let aux_low = min(aux_low, aux_v[7])
end
if aux_low < 10
  echo "vaux_above_vout_v = $&aux_low"
end
if backward_done
  echo "backward_ua = $&backward_ua"
end
if drive_done
  echo "nmos_drive_v = $&nmos_drive"
  echo "pmos_drive_v = $&pmos_drive"
  echo "nmos_off_v = $&nmos_off"
  let pmos_bias = -pmos_off
  echo "pmos_off_bias_v = $&pmos_bias"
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
