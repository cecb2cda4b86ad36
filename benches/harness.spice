.include $ROOT/benches/source.spice

* reference
rref vref_src vref_pin 10k

* bias sink, an nmos mirror fed by the 50 na bench current
ibias_ref 0 bias_gate 50n
xbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbias_out ibias_pin bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* load with the compliance of a real sink
vload_meter vout load_node 0
bload load_node 0 i = v(load_level) * (1 - exp(-v(load_node) / 0.05))

* trim code 4
xdut vin_pin 0 clk_pin vref_pin ibias_pin vout 0 0 vout wattkin
