Wattkin device currents at low supply

* bias points
v045 b045 0 0.45
v050 b050 0 0.5
vvdd bvdd 0 {vdd}

* nfet_01v8_lvt l 0.15 um, gate on drain
vn015_045 b045 dn015_045 0
vn015_050 b050 dn015_050 0
vn015_vdd bvdd dn015_vdd 0
xn015_045 dn015_045 dn015_045 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn015_050 dn015_050 dn015_050 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn015_vdd dn015_vdd dn015_vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* nfet_01v8_lvt l 0.5 um
vn050_045 b045 dn050_045 0
vn050_050 b050 dn050_050 0
vn050_vdd bvdd dn050_vdd 0
xn050_045 dn050_045 dn050_045 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn050_050 dn050_050 dn050_050 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn050_vdd dn050_vdd dn050_vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pfet_01v8_lvt l 0.35 um, source and well on the bias
vp035_045 b045 sp035_045 0
vp035_050 b050 sp035_050 0
vp035_vdd bvdd sp035_vdd 0
xp035_045 0 0 sp035_045 sp035_045 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp035_050 0 0 sp035_050 sp035_050 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp035_vdd 0 0 sp035_vdd sp035_vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* sink nmos, lvt w 4 l 2
vsink_ds dsink 0 0.7
vsink_gs gsink 0 0.8
xsink dsink gsink 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
set num_threads=1
op
let nlvt_l015_045 = i(vn015_045) / 2 * 1e9
let nlvt_l015_050 = i(vn015_050) / 2 * 1e9
let nlvt_l015_vdd = i(vn015_vdd) / 2 * 1e9
let nlvt_l050_045 = i(vn050_045) / 2 * 1e9
let nlvt_l050_050 = i(vn050_050) / 2 * 1e9
let nlvt_l050_vdd = i(vn050_vdd) / 2 * 1e9
let plvt_l035_045 = i(vp035_045) / 2 * 1e9
let plvt_l035_050 = i(vp035_050) / 2 * 1e9
let plvt_l035_vdd = i(vp035_vdd) / 2 * 1e9
let sink_080 = -i(vsink_ds) * 1e6
echo "nlvt_l015_045_na_per_um = $&nlvt_l015_045"
echo "nlvt_l015_050_na_per_um = $&nlvt_l015_050"
echo "nlvt_l015_vdd_na_per_um = $&nlvt_l015_vdd"
echo "nlvt_l050_045_na_per_um = $&nlvt_l050_045"
echo "nlvt_l050_050_na_per_um = $&nlvt_l050_050"
echo "nlvt_l050_vdd_na_per_um = $&nlvt_l050_vdd"
echo "plvt_l035_045_na_per_um = $&plvt_l035_045"
echo "plvt_l035_050_na_per_um = $&plvt_l035_050"
echo "plvt_l035_vdd_na_per_um = $&plvt_l035_vdd"
echo "sink_080_ua = $&sink_080"

* sink gate voltage at 100 nA, drain at 0.7 V
dc vsink_gs 0.1 0.8 0.001
let isink = -i(vsink_ds)
meas dc sink_vgs find v(gsink) when isink=100n > /dev/null
if sink_vgs > 0.1
  echo "sink_vgs_100n_v = $&sink_vgs"
end
.endc

.end
