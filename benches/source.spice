* photovoltaic cell
rcell vin_src vin_cell 1k
ccell vin_cell 0 1n
vin_meter vin_cell vin_pin 0

* clock at the cell's swing
vsquare square 0 pulse(0 1 0 10n 10n 490n 1u)
bclock clock_src 0 v = v(vin_src) * v(square)
rclock clock_src clock_meter_in 1k
vclk_meter clock_meter_in clk_pin 0

