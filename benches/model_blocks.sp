Wattkin model parameters from the blocks: flying capacitor, sink law and divider current

* one flying capacitor at the corner, driven at the clock rate
vfly fly_top 0 dc 0 ac 1
xfly fly_top 0 sky130_fd_pr__cap_mim_m3_1 w={fly_w} l={fly_l}

* pump at rest with every terminal of the stage-4 well at 0.5 V, so the sink alone draws from NW4
vvin vin 0 0.5
vp1 p1 0 0
vp2 p2 0 0
vb1 b1 0 0
vb2 b2 0 0
vb1n b1n 0 {1.8 * 0.5}
vb2n b2n 0 {1.8 * 0.5}
vgate gate 0 0.45
vout_well vout 0 0.5
vx4a x4a 0 0.5
vx4b x4b 0 0.5
vnw4 nw4 0 0.5
xpump vin p1 p2 b1 b2 b1n b2n gate vout x4a x4b nw4 0 wk_pump

* divider at code 4 on the regulated output
vdivider divider_top 0 1.2
xdivider divider_top fb 0 divider_top 0 0 wk_divider

.control
set num_threads=1

ac lin 1 1meg 1meg
let c_fly = abs(imag(i(vfly))) / (2 * pi * 1meg)
let c_fly_pf = c_fly * 1e12
echo "c_fly_pf = $&c_fly_pf"

op
let divider_ua = -i(vdivider) * 1e6
echo "divider_ua = $&divider_ua"

* sink current out of NW4 against its gate
dc vgate 0.25 0.75 0.01
let sink = -i(vnw4)
set wr_vecnames
wrdata sink.txt sink
.endc
.end
