wk_divider trim law over the eight codes

* supplies
* the divider draws nothing from vin; the source only ties the deck to the corner's vdd
vin vin 0 {vdd}
rin vin 0 1meg
vout vout 0 1.2
vsense vout vout4 0

* one divider per code, trim pins strapped to vout or vss
xcode0 vout  fb0 0 0    0    0    wk_divider
xcode1 vout  fb1 0 0    0    vout wk_divider
xcode2 vout  fb2 0 0    vout 0    wk_divider
xcode3 vout  fb3 0 0    vout vout wk_divider
xcode4 vout4 fb4 0 vout 0    0    wk_divider
xcode5 vout  fb5 0 vout 0    vout wk_divider
xcode6 vout  fb6 0 vout vout 0    wk_divider
xcode7 vout  fb7 0 vout vout vout wk_divider

* fb loaded by the ota input gate, a wire-load estimate
cfb0 fb0 0 1p
cfb1 fb1 0 1p
cfb2 fb2 0 1p
cfb3 fb3 0 1p
cfb4 fb4 0 1p
cfb5 fb5 0 1p
cfb6 fb6 0 1p
cfb7 fb7 0 1p

.save v(vout) v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7) i(vsense)

.control
set num_threads=1
op

* regulated output each code would give against 0.4 v
let ratio = vector(8)
let ratio[0] = v(fb0)/v(vout)
let ratio[1] = v(fb1)/v(vout)
let ratio[2] = v(fb2)/v(vout)
let ratio[3] = v(fb3)/v(vout)
let ratio[4] = v(fb4)/v(vout)
let ratio[5] = v(fb5)/v(vout)
let ratio[6] = v(fb6)/v(vout)
let ratio[7] = v(fb7)/v(vout)
let regulated = 0.4/ratio
let current = abs(i(vsense))

* a false operating point of xhigh_po shows up as a ratio outside 0 to 1 or a wrong current
let sane = 1
let k = 0
repeat 8
  if ratio[k] <= 0.3 or ratio[k] >= 0.37
    let sane = 0
  end
  let k = k + 1
end
if current < 50n or current > 200n
  let sane = 0
end

if sane
  let code4_error = (3*ratio[4] - 1)*100
  let step = vector(7)
  let k = 0
  repeat 7
    let step[k] = (regulated[k+1]/regulated[k] - 1)*100
    let k = k + 1
  end
  let step_min = vecmin(step)
  let step_max = vecmax(step)
  let range_low = (regulated[0]/regulated[4] - 1)*100
  let range_high = (regulated[7]/regulated[4] - 1)*100
  let current_na = current*1e9
  print regulated step
  echo "trim_code4_error_pct = $&code4_error"
  echo "trim_step_min_pct = $&step_min"
  echo "trim_step_max_pct = $&step_max"
  echo "trim_range_low_pct = $&range_low"
  echo "trim_range_high_pct = $&range_high"
  echo "divider_current_na = $&current_na"
else
  echo "trim: operating point not credible, no figures"
  print ratio current
end
.endc

.end
