* run on in 10 us pieces until three groups of ten periods agree within 0.5 mV on vout, half of
* what the measurement allows, and within 1 mV on the sink's gate, or until last. The gate term
* keeps a slow swing of the loop from passing at its crest, where vout is flat for tens of us. The
* deck sets last and pauses the transient at its first check, and it can run this twice, before
* and after a step. A piece that adds no time ends the loop, so a failed run stops here.
let settled = 0
while settled = 0
  let now = time[length(time) - 1]
  let start1 = now - 30u
  let start2 = now - 20u
  let start3 = now - 10u
  meas tran mean1 avg v(vout) from=$&start1 to=$&start2 > /dev/null
  meas tran mean2 avg v(vout) from=$&start2 to=$&start3 > /dev/null
  meas tran mean3 avg v(vout) from=$&start3 to=$&now > /dev/null
  meas tran gate1 avg v(xdut.gate) from=$&start1 to=$&start2 > /dev/null
  meas tran gate2 avg v(xdut.gate) from=$&start2 to=$&start3 > /dev/null
  meas tran gate3 avg v(xdut.gate) from=$&start3 to=$&now > /dev/null
  let vout_moved = max(abs(mean3 - mean2), abs(mean2 - mean1))
  let gate_moved = max(abs(gate3 - gate2), abs(gate2 - gate1))
  if vout_moved < 0.5m and gate_moved < 1m
    let settled = 1
  end
  if now > last - 1u
    let settled = 1
  end
  if settled = 0
    delete all
    let next = min(now + 10u, last)
    stop when time > $&next
    resume
    if time[length(time) - 1] < now + 1n
      let settled = 1
    end
  end
end
let now = time[length(time) - 1]
